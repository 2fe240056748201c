# ------------------------------------------------------------------------------------------------
# conftest.py: test paths for the waitra package
# ------------------------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def root():
    return ROOT

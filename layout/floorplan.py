# ------------------------------------------------------------------------------------------------
# floorplan.py: rows of the drawn ota and cmfb
# ------------------------------------------------------------------------------------------------
"""Rows from bottom to top. An entry is a device name or a pattern (xrefres*), or a dict of
transistors that share one diffusion (a common source). Such a group may give an order of drain
units and ask for end dummies, for odd fingers at the row ends instead of halved fingers (ends),
or for fingers split until each device has an even count of units, so a pair reads ABBA
(centroid). Names inside ota_shift carry the instance prefix (xshift.xampa). A series string of
rppd segments in one entry is drawn as one array."""

QUAD_BOTTOM = ["xm2b", "xm4b", "xm3b", "xm1b"]
QUAD_TOP    = ["xm1a", "xm3a", "xm4a", "xm2a"]

# Lanes of the two signal sides lie apart, with the quiet nets between them, and the low gates
# outermost: 54 fF between highp and highn and 47 fF between lowp and lown had stood in adjacent
# lanes, and the low gates are fed through the 51 kOhm shift string
OTA_POSITIVE = ["lowp", "highp", "shiftp3", "shiftp2", "shiftp1", "inp", "foldp", "degp", "casp", "outp"]
OTA_NEGATIVE = ["lown", "highn", "shiftn3", "shiftn2", "shiftn1", "inn", "foldn", "degn", "casn", "outn"]

OTA = {
    "substrate": "vss",
    "supplies":  ["vdd", "vss"],
    "sides":     (OTA_POSITIVE, OTA_NEGATIVE),
    "rows": [
        # ib mirror: diode, tail and the pMOS bias leg interdigitated
        [{"devices": ["xib", "xtail", "xlegps"]}],

        # cross-quad, common centroid over two rows with dummies at both ends; each half starts
        # its row, so the two halves line up
        [{"devices": QUAD_BOTTOM, "order": QUAD_BOTTOM, "dummies": True},
         "xshift.xsinkp", "xshift.xsinkn", "xncasp", {"devices": ["xoutsinkp", "xoutsinkn"]}, "xncasn",
         {"devices": ["xshift.xampa", "xshift.xampb"], "centroid": True}],
        [{"devices": QUAD_TOP, "order": QUAD_TOP, "dummies": True},
         "xshift.xlegamp", "xshift.xrefdiode", "xlegpf", "xlegcp", "xcasps", "xcndiode"],

        # input followers, their feeds and the level-shift strings, beside the quad
        ["xshiftp*", "xshiftn*", "xfollowp", "xfollown", "xshift.xfeedp", "xshift.xfeedn"],

        # fold sources and cascodes
        ["xpcasp", "xsrcp", "xpsdiode", "xsrcn", "xpcasn"],

        # pMOS bias and the shift amplifier
        ["xpfbias", "xcnfeed", "xcpdiode", "xshift.xampfola", "xshift.xampfeeda",
         {"devices": ["xshift.xampmira", "xshift.xampmirb"], "centroid": True}, "xshift.xampfeedb", "xshift.xampfolb",
         "xshift.xrefsrc"],

        # resistor strings and the compensation capacitor
        ["xpsdeg*", "xdegp", "xdegn", "xshift.xsinkdegp*", "xshift.xsinkdegn*",
         "xshift.xzero*", "xshift.xrefres*", "xshift.xcomp"],
    ],
}

CMFB = {
    "substrate": "vss",
    "supplies":  ["vdd", "vss"],
    "rows": [
        # ib mirror, cmc diode and one slow tail
        [{"devices": ["xib", "xsink"]}, "xleg", "xdiode", "xtails1*"],

        # integrator mirror and the other slow tail
        [{"devices": ["xintmird", "xintmiro"], "centroid": True}, "xtails2*"],

        # fast tail and its diode
        [{"devices": ["xptdiode", "xtailt"]}],

        # sensing pairs of the fast path, their tails and the trim pair
        ["xtailf1", "xpf1a", "xpf1b", "xpta", "xptb", "xpf2a", "xpf2b", "xtailf2"],

        # slow sensing pairs
        [{"devices": ["xps1a", "xps1b"], "centroid": True}, {"devices": ["xps2a", "xps2b"], "centroid": True}],

        # resistor strings and the integrating capacitor
        ["xdegf1a*", "xdegf1b*", "xdegf2a*", "xdegf2b*", "xdegta", "xdegtb", "xcint"],
    ],
}

PLANS = {"ota": OTA, "cmfb": CMFB}

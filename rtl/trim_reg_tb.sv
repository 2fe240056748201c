// ------------------------------------------------------------------------------------------------
// trim_reg_tb.sv: self-checking testbench of the trim register
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reg_tb;

    // ---- conditions ----
    localparam int          WIDTH         = 5;
    localparam logic [4:0]  RESET_CODE    = 5'd16;
    localparam real         PERIOD        = 20.0;       // ns, 50 MHz
    localparam real         HALF          = PERIOD / 2;
    localparam real         GUARD         = 1.0;        // ns, check time either side of an edge
    localparam real         RESET_AT      = 5.0;        // ns into a clock phase
    localparam int          RANDOM_CYCLES = 2000;
    localparam int unsigned SEED          = 32'd20251;

    typedef enum {NONE, LOW_PHASE, HIGH_PHASE} assertion_t;

    logic             clk   = 1'b0;
    logic             rst_n = 1'b1;
    logic             load  = 1'b0;
    logic [WIDTH-1:0] d     = '0;
    logic [WIDTH-1:0] code;

    logic [WIDTH-1:0] expected;
    bit               armed    = 1'b0;
    int               checks   = 0;
    int               failures = 0;

    trim_reg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .d     (d),
        .code  (code)
    );

    // ---- reference model ----
    // The register's next state at a rising clock edge, from the inputs that the testbench drives
    function automatic logic [WIDTH-1:0] next_code(logic [WIDTH-1:0] state, logic reset_n,
                                                   logic load_now, logic [WIDTH-1:0] data);
        if (reset_n == 1'b0)
            return RESET_CODE;
        if (load_now == 1'b1)
            return data;
        return state;
    endfunction

    // ---- checks ----
    task automatic check(input string what);
        checks++;
        if ($isunknown(code)) begin
            failures++;
            $display("trim_reg_tb: FAIL at %0.1f ns, %s: code is %b, not a known value", $realtime,
                     what, code);
        end else if (code !== expected) begin
            failures++;
            $display("trim_reg_tb: FAIL at %0.1f ns, %s: code is %0d, expected %0d", $realtime, what,
                     code, expected);
        end
    endtask

    // Once reset has been seen, code must never turn unknown, between checks as well
    always @(code)
        if (armed && $isunknown(code)) begin
            failures++;
            $display("trim_reg_tb: FAIL at %0.1f ns: code went to %b after reset", $realtime, code);
        end

    // ---- stimulus ----
    task automatic assert_reset(input string what);
        rst_n    = 1'b0;
        expected = RESET_CODE;
        #(GUARD) check(what);
    endtask

    // One clock period from a falling edge, with four checks: inputs change at the falling edge,
    // and reset is released there or asserted RESET_AT into either phase
    task automatic cycle(input logic next_load, input logic [WIDTH-1:0] next_d,
                         input assertion_t assertion = NONE, input bit release_reset = 1'b0);
        load = next_load;
        d    = next_d;
        if (release_reset)
            rst_n = 1'b1;

        #(RESET_AT);
        if (assertion == LOW_PHASE)
            assert_reset("reset asserted, clock low");
        else
            #(GUARD) check("low phase");
        #(HALF - RESET_AT - 2 * GUARD) check("before the rising edge");

        #(GUARD) clk = 1'b1;
        expected = next_code(expected, rst_n, load, d);
        #(GUARD) check("after the rising edge");

        #(RESET_AT - GUARD);
        if (assertion == HIGH_PHASE)
            assert_reset("reset asserted, clock high");
        else
            #(GUARD) check("high phase");
        #(HALF - RESET_AT - GUARD) clk = 1'b0;
    endtask

    // ---- tests ----
    int unsigned seed = SEED;
    int unsigned value;

    initial begin
        void'($urandom(seed));

        // asynchronous reset with the clock stopped
        #(RESET_AT);
        assert_reset("reset asserted before any clock edge");
        armed = 1'b1;
        #(HALF) check("reset held before any clock edge");

        // reset wins over load
        cycle(1'b1, 5'd0);
        cycle(1'b1, 5'd31);
        cycle(1'b1, 5'd15);
        cycle(1'b1, 5'd17);
        cycle(1'b0, 5'd0, NONE, 1'b1);
        cycle(1'b0, 5'd31);

        // every code, each held against its complement
        for (int code_value = 0; code_value < 2 ** WIDTH; code_value++) begin
            cycle(1'b1, code_value[WIDTH-1:0]);
            cycle(1'b0, ~code_value[WIDTH-1:0]);
        end

        // hold over several cycles
        cycle(1'b1, 5'd9);
        for (int index = 0; index < 8; index++)
            cycle(1'b0, 5'd1 << (index % WIDTH));

        // reset in the middle of operation, in the high and in the low phase
        cycle(1'b1, 5'd5);
        cycle(1'b0, 5'd5, HIGH_PHASE);
        cycle(1'b1, 5'd3);
        cycle(1'b1, 5'd27, NONE, 1'b1);
        cycle(1'b1, 5'd8);
        cycle(1'b1, 5'd2, LOW_PHASE);
        cycle(1'b0, 5'd30, NONE, 1'b1);
        cycle(1'b1, 5'd16);
        cycle(1'b1, 5'd0);

        // fixed-seed random sequence, a reset about every 64 cycles held for about 2
        for (int index = 0; index < RANDOM_CYCLES; index++) begin
            value = $urandom;
            if (rst_n == 1'b0)
                cycle(value[0], value[5:1], NONE, value[6]);
            else if (value[12:7] == 6'd0)
                cycle(value[0], value[5:1], value[6] ? HIGH_PHASE : LOW_PHASE);
            else
                cycle(value[0], value[5:1]);
        end

        $display("trim_reg_tb: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule

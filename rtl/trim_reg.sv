// ------------------------------------------------------------------------------------------------
// trim_reg.sv: corner-frequency trim code register
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reg #(
    parameter int               WIDTH = 5,
    parameter logic [WIDTH-1:0] RESET = 5'd16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] code
);

    // the reset code is the middle of the trim range, so an untrimmed part sits near 1.5 MHz
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= RESET;
        else if (load)
            code <= d;
    end

endmodule

// ============================================================================
// adder_multiplier.v : 8-bit adder and 4-bit multiplier for the path check
// ============================================================================

module adder_multiplier (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    input  [3:0] x,
    input  [3:0] y,
    output [7:0] sum,
    output       cout,
    output [7:0] product
);

    assign {cout, sum} = a + b + cin;
    assign product     = x * y;

endmodule

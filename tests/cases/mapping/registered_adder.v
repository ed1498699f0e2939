// ---------------------------------------------------------------------------
// registered_adder.v     2-bit adder with a register on its sum
// ---------------------------------------------------------------------------

// The library holds no flip-flop and the mapping runs no dfflibmap, so the register stays
// unmapped. The mapping tests use this to reach the check's own unmapped failure.
module registered_adder (
    input  wire       clock,
    input  wire [1:0] augend,
    input  wire [1:0] addend,
    output reg  [2:0] sum
);

    always @(posedge clock)
        sum <= augend + addend;

endmodule

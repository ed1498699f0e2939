// ---------------------------------------------------------------------------
// adder_select.v     3-bit adder whose addend is chosen by a select
// ---------------------------------------------------------------------------

module adder_select (
    input  wire [2:0] augend,
    input  wire [2:0] first,
    input  wire [2:0] second,
    input  wire       select,
    output wire [3:0] sum
);

    assign sum = augend + (select ? second : first);

endmodule

// Logic that does not compile: the always block has no end.
module mdll_logic (
    input  logic clk,
    output logic lock
);

    always_ff @(posedge clk) begin
        lock <= 1'b1;

endmodule

// Logic with a latch: lock holds its value while enable is low.
module mdll_logic (
    input  logic enable,
    input  logic inwin,
    output logic lock
);

    always_latch
        if (enable)
            lock = inwin;

endmodule

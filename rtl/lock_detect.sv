// Lock detector on INWIN: 16 samples in a row inside the window give lock, 4 in a row outside lose it.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       locked,
    input  logic       inwin,
    output logic [4:0] count,
    output logic       reached,
    output logic       lost
);

    localparam logic [4:0] LOCK_SAMPLES = 5'd16;
    localparam logic [1:0] LAST_MISS = 2'd3;

    logic [1:0] misses;

    always_comb begin
        reached = run && !locked && inwin && count == LOCK_SAMPLES - 5'd1;
        lost = run && locked && !inwin && misses == LAST_MISS;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'd0;
            misses <= 2'd0;
        end else if (!run || lost) begin
            count <= 5'd0;
            misses <= 2'd0;
        end else if (!locked) begin
            misses <= 2'd0;
            if (!inwin)
                count <= 5'd0;
            else if (count != LOCK_SAMPLES)
                count <= count + 5'd1;
        end else if (inwin)
            misses <= 2'd0;
        else
            misses <= misses + 2'd1;
    end

endmodule

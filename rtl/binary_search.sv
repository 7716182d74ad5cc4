// Five-step binary search of a code on the majority of eight EARLY samples.
module binary_search #(
    parameter int unsigned SETTLE = 2  // logic cycles skipped after each code change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       early,
    output logic [4:0] code,
    output logic [4:0] code_next,
    output logic [4:0] result,
    output logic       done,
    output logic       rail
);

    localparam int unsigned LAST = SETTLE + 7;

    logic       active;
    logic [2:0] bit_index;
    logic [3:0] phase;
    logic [3:0] votes;
    logic [3:0] votes_next;
    logic       decide;
    logic       fast;

    // VOTES
    // A tie of four against four counts as slow, which is also what a missed injection reads as.
    always_comb begin
        decide = active && run && phase == LAST[3:0];
        votes_next = votes;
        if (active && run && phase >= SETTLE[3:0] && early)
            votes_next = votes + 4'd1;
        fast = votes_next > 4'd4;
        done = decide && bit_index == 3'd0;
    end

    // NEXT CODE
    always_comb begin
        result = code;
        if (decide) begin
            if (fast)
                result[bit_index] = 1'b0;
            if (bit_index != 3'd0)
                result[bit_index - 3'd1] = 1'b1;
        end
    end

    assign code_next = start ? 5'b10000 : result;

    // The last step asked to go below code 0 or above code 31.
    assign rail = done && ((result == 5'd0 && fast) || (result == 5'd31 && !fast));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 5'b10000;
            active <= 1'b0;
            bit_index <= 3'd4;
            phase <= 4'd0;
            votes <= 4'd0;
        end else begin
            code <= code_next;
            if (start) begin
                active <= 1'b1;
                bit_index <= 3'd4;
                phase <= 4'd0;
                votes <= 4'd0;
            end else if (!run) begin
                // A frozen step starts again from its settling when it runs on.
                phase <= 4'd0;
                votes <= 4'd0;
            end else if (decide) begin
                phase <= 4'd0;
                votes <= 4'd0;
                if (bit_index == 3'd0)
                    active <= 1'b0;
                else
                    bit_index <= bit_index - 3'd1;
            end else if (active) begin
                phase <= phase + 4'd1;
                votes <= votes_next;
            end
        end
    end

endmodule

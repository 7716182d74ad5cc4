// Trim search on EARLY, straight and then with the samplers swapped, applying the mean of the two.
module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       early,
    output logic [5:0] code_next,
    output logic       swap_next,
    output logic       done,
    output logic       rail
);

    localparam int unsigned SETTLE = 5;

    logic       swap;
    logic       second;
    logic [4:0] first_result;
    logic [4:0] search_next;
    logic [4:0] search_result;
    logic       search_start;
    logic       search_done;
    logic       search_rail;
    logic [5:0] mean;

    // EARLY is inverted while the samplers are swapped, so both passes search in the same direction.
    binary_search #(.SETTLE(SETTLE)) search (
        .clk(clk),
        .rst_n(rst_n),
        .start(search_start),
        .run(run),
        .early(early ^ swap),
        .code(),
        .code_next(search_next),
        .result(search_result),
        .done(search_done),
        .rail(search_rail)
    );

    // PASSES
    assign search_start = start || (search_done && !second && !search_rail);
    assign done = search_done && (second || search_rail);
    assign rail = search_done && search_rail;

    // Each pass ends between two even codes, so its result stands for the odd code between them
    // (2a + 1). The mean of two such codes, a + b + 1, is a whole 6-bit code.
    assign mean = {1'b0, first_result} + {1'b0, search_result} + 6'd1;

    always_comb begin
        code_next = {search_next, 1'b0};
        if (done)
            code_next = rail ? {search_result, 1'b0} : mean;
        swap_next = swap;
        if (start || done)
            swap_next = 1'b0;
        else if (search_start)
            swap_next = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap <= 1'b0;
            second <= 1'b0;
            first_result <= 5'd0;
        end else begin
            swap <= swap_next;
            if (start)
                second <= 1'b0;
            else if (search_start) begin
                second <= 1'b1;
                first_result <= search_result;
            end
        end
    end

endmodule

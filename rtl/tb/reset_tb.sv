`timescale 1ns / 1ps
// Reset test of the MDLL logic: every input driven, and every output watched for X or Z from reset on.
module reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int CHECK_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b1;
    logic       standby = 1'b0;
    logic       n8 = 1'b1;
    logic       early = 1'b0;
    logic       inwin = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_write = 1'b0;

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [5:0] trim;
    logic       swap;
    logic       inject;
    logic       pump_on;
    logic       boost_on;
    logic       cal_on;
    logic       preset_mid;
    logic       preset_fast;
    logic       isolate;
    logic       line_on;
    logic       divider_on;
    logic       lock;
    logic       fail;

    mdll_logic dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .standby(standby),
        .n8(n8),
        .early(early),
        .inwin(inwin),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .band(band),
        .trim(trim),
        .swap(swap),
        .inject(inject),
        .pump_on(pump_on),
        .boost_on(boost_on),
        .cal_on(cal_on),
        .preset_mid(preset_mid),
        .preset_fast(preset_fast),
        .isolate(isolate),
        .line_on(line_on),
        .divider_on(divider_on),
        .lock(lock),
        .fail(fail)
    );

    always #5 clk = ~clk;

    // INPUTS
    // EARLY follows a fixed LFSR so the band and trim searches take both decisions, and the read
    // address walks every register.
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        early <= lfsr[0];
        reg_addr <= reg_addr + 4'h1;
    end

    // WATCH
    logic [14:0] unknown = '0;
    logic        checking = 1'b0;
    int          cycles = 0;
    int          count = 0;

    always @(negedge clk) begin
        if (checking) begin
            cycles <= cycles + 1;
            unknown <= unknown | {$isunknown(reg_rdata), $isunknown(band), $isunknown(trim),
                                  $isunknown(swap), $isunknown(inject), $isunknown(pump_on),
                                  $isunknown(boost_on), $isunknown(cal_on), $isunknown(preset_mid),
                                  $isunknown(preset_fast), $isunknown(isolate), $isunknown(line_on),
                                  $isunknown(divider_on), $isunknown(lock), $isunknown(fail)};
        end
    end

    task automatic name_unknown(input logic seen, input string port);
        if (seen) begin
            count = count + 1;
            $display("unknown output %s", port);
        end
    endtask

    // SEQUENCE
    initial begin
        #2 rst_n = 1'b0;
        @(negedge clk);
        checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (CHECK_CYCLES) @(posedge clk);
        @(negedge clk);
        #1 checking = 1'b0;

        name_unknown(unknown[14], "reg_rdata");
        name_unknown(unknown[13], "band");
        name_unknown(unknown[12], "trim");
        name_unknown(unknown[11], "swap");
        name_unknown(unknown[10], "inject");
        name_unknown(unknown[9], "pump_on");
        name_unknown(unknown[8], "boost_on");
        name_unknown(unknown[7], "cal_on");
        name_unknown(unknown[6], "preset_mid");
        name_unknown(unknown[5], "preset_fast");
        name_unknown(unknown[4], "isolate");
        name_unknown(unknown[3], "line_on");
        name_unknown(unknown[2], "divider_on");
        name_unknown(unknown[1], "lock");
        name_unknown(unknown[0], "fail");
        $display("reset_tb checked %0d cycles, %0d unknown outputs", cycles, count);
        $finish;
    end

endmodule

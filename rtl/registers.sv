// Register block: control, status, the band and trim codes of each N, and the lock count.
module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       control_enable,
    output logic       control_standby,
    output logic       override_band,
    output logic       override_trim,
    output logic       write_band8,
    output logic       write_trim8,
    output logic       write_band6,
    output logic       write_trim6,
    input  logic       n8_pin,
    input  logic [7:0] status,
    input  logic [4:0] band8,
    input  logic [5:0] trim8,
    input  logic [4:0] band6,
    input  logic [5:0] trim6,
    input  logic [4:0] lock_count
);

    // ADDRESSES
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS = 4'h1;
    localparam logic [3:0] BAND8 = 4'h2;
    localparam logic [3:0] TRIM8 = 4'h3;
    localparam logic [3:0] BAND6 = 4'h4;
    localparam logic [3:0] TRIM6 = 4'h5;
    localparam logic [3:0] LOCK_COUNT = 4'h6;

    // WRITES
    // The code registers take a write only while their override bit is set. Whether the sequencer
    // lets it through is decided where the codes are kept.
    assign write_band8 = reg_write && reg_addr == BAND8 && override_band;
    assign write_trim8 = reg_write && reg_addr == TRIM8 && override_trim;
    assign write_band6 = reg_write && reg_addr == BAND6 && override_band;
    assign write_trim6 = reg_write && reg_addr == TRIM6 && override_trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control_enable <= 1'b0;
            control_standby <= 1'b0;
            override_band <= 1'b0;
            override_trim <= 1'b0;
        end else if (reg_write && reg_addr == CONTROL) begin
            control_enable <= reg_wdata[0];
            control_standby <= reg_wdata[1];
            override_band <= reg_wdata[3];
            override_trim <= reg_wdata[4];
        end
    end

    // READS
    always_comb begin
        case (reg_addr)
            CONTROL:
                reg_rdata = {3'b000, override_trim, override_band, n8_pin, control_standby, control_enable};
            STATUS:
                reg_rdata = status;
            BAND8:
                reg_rdata = {3'b000, band8};
            TRIM8:
                reg_rdata = {2'b00, trim8};
            BAND6:
                reg_rdata = {3'b000, band6};
            TRIM6:
                reg_rdata = {2'b00, trim6};
            LOCK_COUNT:
                reg_rdata = {3'b000, lock_count};
            default:
                reg_rdata = 8'h00;
        endcase
    end

endmodule

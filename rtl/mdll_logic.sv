// MDLL logic: power sequence, band and trim calibration of each N, lock detection and registers.
module mdll_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby,
    input  logic       n8,
    input  logic       early,
    input  logic       inwin,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [5:0] trim,
    output logic       swap,
    output logic       inject,
    output logic       pump_on,
    output logic       boost_on,
    output logic       cal_on,
    output logic       preset_mid,
    output logic       preset_fast,
    output logic       isolate,
    output logic       line_on,
    output logic       divider_on,
    output logic       lock,
    output logic       fail
);

    typedef enum logic [2:0] {
        IDLE,
        BAND_SEARCH,
        CLOSE,
        SETTLE,
        TRIM_SEARCH,
        ACQUIRE,
        LOCKED,
        FAILED
    } state_t;

    // SEQUENCE TIMING
    localparam logic [2:0] CLOSE_LAST = 3'd2;    // one cycle with both presets off, two on vfast
    localparam logic [2:0] SETTLE_LAST = 3'd7;   // 32 reference cycles with the loop closed
    localparam logic [7:0] LOCK_LIMIT = 8'd255;  // cycles from the loop closing to lock

    // POWER LEVELS
    // The levels rise in the enable order and fall in reverse, so the divider is on whenever the line
    // or the pump is, and the pump is off and the filter isolated before the line falls. AWAKE, which
    // lets the pump and presets on, comes 40 ns after isolate falls and 30 ns after the hold is released.
    localparam logic [2:0] DIVIDER_UP = 3'd1;
    localparam logic [2:0] LINE_UP = 3'd2;
    localparam logic [2:0] FILTER_JOINED = 3'd3;
    localparam logic [2:0] INJECTING = 3'd4;
    localparam logic [2:0] AWAKE = 3'd7;

    localparam logic [4:0] BAND_RESET = 5'd16;
    localparam logic [5:0] TRIM_ZERO = 6'd32;

    // RESET AND PIN SYNCHRONISERS
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic [1:0] standby_sync;
    logic [1:0] n8_sync;
    logic       n8_pin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_sync <= 2'b00;
            standby_sync <= 2'b00;
            n8_sync <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            standby_sync <= {standby_sync[0], standby};
            n8_sync <= {n8_sync[0], n8};
        end
    end

    assign n8_pin = n8_sync[1];

    // STATE
    state_t     state;
    state_t     state_next;
    logic [2:0] step;
    logic [2:0] step_next;
    logic [7:0] timer;
    logic [7:0] timer_next;
    logic [2:0] level;
    logic [2:0] level_next;
    logic       n8_used;
    logic       n8_next;
    logic       calibrate;
    logic       calibrate_next;
    logic       valid8;
    logic       valid8_next;
    logic       valid6;
    logic       valid6_next;
    logic [4:0] band8_code;
    logic [4:0] band8_next;
    logic [4:0] band6_code;
    logic [4:0] band6_next;
    logic [5:0] trim8_code;
    logic [5:0] trim8_next;
    logic [5:0] trim6_code;
    logic [5:0] trim6_next;

    logic       awake;
    logic       awake_next;
    logic       running;
    logic       calibrating;
    logic       begin_run;
    logic       begin_calibration;

    // REGISTERS
    logic       control_enable;
    logic       control_standby;
    logic       override_band;
    logic       override_trim;
    logic       write_band8;
    logic       write_trim8;
    logic       write_band6;
    logic       write_trim6;
    logic [7:0] status;
    logic [4:0] lock_count;
    logic [4:0] band_written;
    logic [5:0] trim_written;

    assign band_written = reg_wdata[4:0];
    assign trim_written = reg_wdata[5:0];
    assign status = {n8_used, n8_used ? valid8 : valid6, awake, state, fail, lock};

    registers register_block (
        .clk(clk),
        .rst_n(reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .control_enable(control_enable),
        .control_standby(control_standby),
        .override_band(override_band),
        .override_trim(override_trim),
        .write_band8(write_band8),
        .write_trim8(write_trim8),
        .write_band6(write_band6),
        .write_trim6(write_trim6),
        .n8_pin(n8_pin),
        .status(status),
        .band8(n8_used ? band : band8_code),
        .trim8(n8_used ? trim : trim8_code),
        .band6(n8_used ? band6_code : band),
        .trim6(n8_used ? trim6_code : trim),
        .lock_count(lock_count)
    );

    // REQUESTS
    // The pins and the control register are ORed, so either can enable the IP or put it in standby.
    logic enable_any;
    logic run_request;

    assign enable_any = enable_sync[1] || control_enable;
    assign run_request = enable_any && !(standby_sync[1] || control_standby);

    // POWER SEQUENCE
    always_comb begin
        level_next = level;
        if (run_request && level != AWAKE)
            level_next = level + 3'd1;
        else if (!run_request && level != 3'd0)
            level_next = level - 3'd1;
    end

    assign awake = level == AWAKE;
    assign awake_next = level_next == AWAKE;
    assign running = awake && run_request;

    // SEARCHES AND LOCK DETECTOR
    logic       band_start;
    logic [4:0] band_search_next;
    logic [4:0] band_result;
    logic       band_done;
    logic       band_rail;
    logic       trim_start;
    logic [5:0] trim_search_next;
    logic       trim_swap_next;
    logic       trim_done;
    logic       trim_rail;
    logic       lock_reached;
    logic       lock_lost;

    binary_search #(.SETTLE(2)) band_searcher (
        .clk(clk),
        .rst_n(reset_n),
        .start(band_start),
        .run(running && state == BAND_SEARCH),
        .early(early),
        .code(),
        .code_next(band_search_next),
        .result(band_result),
        .done(band_done),
        .rail(band_rail)
    );

    trim_search trim_searcher (
        .clk(clk),
        .rst_n(reset_n),
        .start(trim_start),
        .run(running && state == TRIM_SEARCH),
        .early(early),
        .code_next(trim_search_next),
        .swap_next(trim_swap_next),
        .done(trim_done),
        .rail(trim_rail)
    );

    lock_detect lock_detector (
        .clk(clk),
        .rst_n(reset_n),
        .run(running && (state == ACQUIRE || state == LOCKED)),
        .locked(state == LOCKED),
        .inwin(inwin),
        .count(lock_count),
        .reached(lock_reached),
        .lost(lock_lost)
    );

    // SEQUENCER
    assign calibrating = calibrate
        && (state == BAND_SEARCH || state == CLOSE || state == SETTLE || state == TRIM_SEARCH);

    always_comb begin
        state_next = state;
        step_next = step;
        timer_next = 8'd0;
        n8_next = n8_used;
        calibrate_next = calibrate;
        valid8_next = valid8;
        valid6_next = valid6;
        band8_next = band8_code;
        band6_next = band6_code;
        trim8_next = trim8_code;
        trim6_next = trim6_code;
        band_start = 1'b0;
        trim_start = 1'b0;
        begin_run = 1'b0;
        begin_calibration = 1'b0;

        // OVERRIDE WRITES
        // A write to the codes of the N under calibration is dropped, so that no search or
        // settling runs on a code that moves under it.
        if (write_band8 && !(calibrating && n8_used))
            band8_next = band_written;
        if (write_trim8 && !(calibrating && n8_used))
            trim8_next = trim_written;
        if (write_band6 && !(calibrating && !n8_used))
            band6_next = band_written;
        if (write_trim6 && !(calibrating && !n8_used))
            trim6_next = trim_written;

        // SEQUENCE
        if (!enable_any) begin
            state_next = IDLE;
            step_next = 3'd0;
            calibrate_next = 1'b0;
            n8_next = n8_pin;
        end else if (state == IDLE || n8_pin != n8_used) begin
            n8_next = n8_pin;
            begin_run = 1'b1;
        end else if (!running) begin
            // Standby or the wake ramp: the sequencer holds its state, lock is cleared, and the step
            // in progress starts again once the IP is awake.
            if (state == LOCKED)
                state_next = ACQUIRE;
            step_next = 3'd0;
        end else begin
            case (state)
                BAND_SEARCH:
                    if (band_done) begin
                        if (n8_used)
                            band8_next = band_result;
                        else
                            band6_next = band_result;
                        if (band_rail)
                            state_next = FAILED;
                        else
                            state_next = CLOSE;
                        step_next = 3'd0;
                    end
                CLOSE:
                    if (step == CLOSE_LAST) begin
                        state_next = SETTLE;
                        step_next = 3'd0;
                    end else
                        step_next = step + 3'd1;
                SETTLE: begin
                    timer_next = timer + 8'd1;
                    if (timer == LOCK_LIMIT)
                        begin_calibration = 1'b1;
                    else if (step == SETTLE_LAST) begin
                        step_next = 3'd0;
                        if (calibrate && !override_trim) begin
                            state_next = TRIM_SEARCH;
                            trim_start = 1'b1;
                        end else begin
                            state_next = ACQUIRE;
                            calibrate_next = 1'b0;
                            if (calibrate && n8_used)
                                valid8_next = 1'b1;
                            if (calibrate && !n8_used)
                                valid6_next = 1'b1;
                        end
                    end else
                        step_next = step + 3'd1;
                end
                TRIM_SEARCH: begin
                    timer_next = timer + 8'd1;
                    if (timer == LOCK_LIMIT)
                        begin_calibration = 1'b1;
                    else if (trim_done) begin
                        if (n8_used)
                            trim8_next = trim_search_next;
                        else
                            trim6_next = trim_search_next;
                        if (trim_rail)
                            state_next = FAILED;
                        else begin
                            state_next = ACQUIRE;
                            calibrate_next = 1'b0;
                            if (n8_used)
                                valid8_next = 1'b1;
                            else
                                valid6_next = 1'b1;
                        end
                    end
                end
                ACQUIRE: begin
                    timer_next = timer + 8'd1;
                    if (lock_reached)
                        state_next = LOCKED;
                    else if (timer == LOCK_LIMIT)
                        begin_calibration = 1'b1;
                end
                LOCKED:
                    if (lock_lost)
                        begin_calibration = 1'b1;
                default:
                    ;  // FAILED holds until enable falls or N changes
            endcase
        end

        // RUN FROM THE STORED PAIR OR CALIBRATE IT
        if (begin_run) begin
            if (n8_next ? valid8 : valid6) begin
                state_next = CLOSE;
                step_next = 3'd0;
                calibrate_next = 1'b0;
            end else
                begin_calibration = 1'b1;
        end

        if (begin_calibration) begin
            calibrate_next = 1'b1;
            step_next = 3'd0;
            timer_next = 8'd0;
            if (n8_next)
                valid8_next = 1'b0;
            else
                valid6_next = 1'b0;
            if (override_band)
                state_next = CLOSE;
            else begin
                state_next = BAND_SEARCH;
                band_start = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            step <= 3'd0;
            timer <= 8'd0;
            level <= 3'd0;
            n8_used <= 1'b0;
            calibrate <= 1'b0;
            valid8 <= 1'b0;
            valid6 <= 1'b0;
            band8_code <= BAND_RESET;
            band6_code <= BAND_RESET;
            trim8_code <= TRIM_ZERO;
            trim6_code <= TRIM_ZERO;
        end else begin
            state <= state_next;
            step <= step_next;
            timer <= timer_next;
            level <= level_next;
            n8_used <= n8_next;
            calibrate <= calibrate_next;
            valid8 <= valid8_next;
            valid6 <= valid6_next;
            band8_code <= band8_next;
            band6_code <= band6_next;
            trim8_code <= trim8_next;
            trim6_code <= trim6_next;
        end
    end

    // OUTPUTS
    // Every output is a flop loaded from the next state, so no control to the analog side can glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band <= BAND_RESET;
            trim <= TRIM_ZERO;
            swap <= 1'b0;
            divider_on <= 1'b0;
            line_on <= 1'b0;
            isolate <= 1'b1;
            inject <= 1'b0;
            pump_on <= 1'b0;
            boost_on <= 1'b0;
            cal_on <= 1'b0;
            preset_mid <= 1'b0;
            preset_fast <= 1'b0;
            lock <= 1'b0;
            fail <= 1'b0;
        end else begin
            if (state_next == BAND_SEARCH)
                band <= band_search_next;
            else
                band <= n8_next ? band8_next : band6_next;
            if (state_next == TRIM_SEARCH)
                trim <= trim_search_next;
            else
                trim <= n8_next ? trim8_next : trim6_next;
            swap <= state_next == TRIM_SEARCH && trim_swap_next;

            divider_on <= level_next >= DIVIDER_UP;
            line_on <= level_next >= LINE_UP;
            isolate <= level_next < FILTER_JOINED;
            inject <= level_next >= INJECTING;

            pump_on <= awake_next && (state_next == SETTLE || state_next == TRIM_SEARCH
                                      || state_next == ACQUIRE || state_next == LOCKED);
            boost_on <= awake_next && (state_next == SETTLE || state_next == TRIM_SEARCH);
            cal_on <= awake_next && calibrate_next && (state_next == BAND_SEARCH || state_next == CLOSE
                                                       || state_next == SETTLE || state_next == TRIM_SEARCH);
            // FAILED keeps VCTRL at mid range with the pump off, so the ring runs at its band's centre.
            preset_mid <= awake_next && (state_next == BAND_SEARCH || state_next == FAILED);
            preset_fast <= awake_next && state_next == CLOSE && step_next != 3'd0;

            lock <= state_next == LOCKED;
            fail <= state_next == FAILED;
        end
    end

endmodule

// Calibration and lock controller of the quadrature PLL, clocked by the reference.
module qpll_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       en,
    input  logic       standby,
    input  logic       ref_lost,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [2:0] band,
    output logic [2:0] icp,
    output logic [1:0] hold,
    output logic [6:0] level,     // hold level, |vd| = level x 4.6875 mV at hold 10 and 11
    output logic       pfd_rst,
    output logic       cp_en,
    output logic       osc_en,
    output logic       div_en,
    output logic       buf_en,
    output logic       div_rst_n,
    output logic       lock,
    output logic       lol,
    output logic [3:0] status
);

    // TIMING
    localparam int COUNT_BITS    = 16;
    localparam int BIAS_WAIT     = 128;   // reference cycles for the bias cell after en
    localparam int HOLD_SETTLE   = 160;   // 6.4 hold time constants of 0.25 us
    localparam int OSC_START     = 6;     // 60 ns: the oscillator settles within 10 ns of its start, the model takes 50
    localparam int PUMP_LEAD     = 100;   // pump on 1 us before a cold release
    localparam int RELEASE_CYCLES = 3;    // first fb one period after the release, then the synchroniser
    localparam int BAND_SETTLE   = 8;
    localparam int DRAIN_CYCLES  = 6;     // fb count through the synchroniser and decoder
    localparam int LOCK_WINDOW   = 1024;
    localparam int CYCLES_PER_US = 100;

    localparam logic [1:0] HOLD_LOOP = 2'b00;
    localparam logic [1:0] HOLD_MID  = 2'b01;
    localparam logic [1:0] HOLD_HIGH = 2'b10;
    localparam logic [1:0] HOLD_LOW  = 2'b11;
    localparam logic [6:0] LEVEL_TRIM = 7'd64;   // vd = +-0.3 V

    typedef enum logic [3:0] {
        BIAS      = 4'd0,
        START     = 4'd1,
        SEARCH    = 4'd2,
        TRIM_MID  = 4'd3,
        TRIM_HIGH = 4'd4,
        TRIM_LOW  = 4'd5,
        SOLVE     = 4'd6,
        CHOOSE    = 4'd7,
        PREPARE   = 4'd8,
        RELEASE   = 4'd9,
        ACQUIRE   = 4'd10,
        LOCKED    = 4'd11,
        STANDBY   = 4'd12,
        WAKE      = 4'd13,
        CAL_FAIL  = 4'd14,
        PUMP_ON   = 4'd15
    } state_t;

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        COUNT  = 2'd1,
        DRAIN  = 2'd2
    } phase_t;

    // RESET AND INPUT SYNCHRONISERS
    logic rst_n;
    logic standby_sync;
    logic gap_flag;
    logic gap_seen;
    logic gap_held;

    qpll_reset_sync reset_sync (
        .clk   (ref_clk),
        .en    (en),
        .rst_n (rst_n)
    );

    qpll_sync standby_sync_stage (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (standby),
        .q     (standby_sync)
    );

    // ref_lost rises while the reference is stopped, so the gap flag is clocked by ref_lost itself
    // and cleared once the synchroniser has passed it on. Its clear takes en directly, because the
    // synchronised reset never releases without a reference.
    logic flag_clear_n;

    assign flag_clear_n = en && !gap_seen;

    always_ff @(posedge ref_lost or negedge flag_clear_n) begin
        if (!flag_clear_n)
            gap_flag <= 1'b0;
        else
            gap_flag <= 1'b1;
    end

    qpll_sync gap_sync_stage (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gap_flag),
        .q     (gap_seen)
    );

    // FB COUNT CROSSING
    logic [COUNT_BITS-1:0] fb_gray;
    logic [COUNT_BITS-1:0] fb_gray_sync;
    logic [COUNT_BITS-1:0] fb_binary;
    logic [COUNT_BITS-1:0] fb_count;
    logic [COUNT_BITS-1:0] ref_count;
    logic [COUNT_BITS-1:0] count_difference;   // ref_count - fb_count

    qpll_fb_counter #(.WIDTH(COUNT_BITS)) fb_counter (
        .fb    (fb),
        .rst_n (rst_n),
        .gray  (fb_gray)
    );

    qpll_sync #(.WIDTH(COUNT_BITS)) fb_sync_stage (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (fb_gray),
        .q     (fb_gray_sync)
    );

    // Each bit is the XOR of the Gray bits above it, written as its own reduction so that synthesis
    // builds trees and not one chain through all sixteen bits.
    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        for (int i = 0; i < COUNT_BITS; i++)
            binary[i] = ^(gray >> i);
        return binary;
    endfunction

    assign fb_binary = gray_to_binary(fb_gray_sync);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_count         <= '0;
            ref_count        <= '0;
            count_difference <= '0;
        end else begin
            fb_count         <= fb_binary;
            ref_count        <= ref_count + 1'b1;
            count_difference <= ref_count + 1'b1 - fb_binary;
        end
    end

    // REGISTERS
    state_t     state;
    logic       cal_fail;
    logic [2:0] band_found;
    logic [2:0] icp_found;
    logic [7:0] last_count;
    logic       force_band;
    logic       force_icp;
    logic       skip_trim;
    logic       clear_lol;
    logic [2:0] band_override;
    logic [2:0] icp_override;
    logic [3:0] search_log2;
    logic [3:0] trim_log2;
    logic [7:0] trim_target;
    logic [7:0] timeout_us;

    qpll_regs regs (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .lock          (lock),
        .lol           (lol),
        .ref_lost      (gap_held),
        .cal_fail      (cal_fail),
        .state         (state),
        .band_found    (band_found),
        .icp_found     (icp_found),
        .last_count    (last_count),
        .force_band    (force_band),
        .force_icp     (force_icp),
        .skip_trim     (skip_trim),
        .clear_lol     (clear_lol),
        .band_override (band_override),
        .icp_override  (icp_override),
        .search_log2   (search_log2),
        .trim_log2     (trim_log2),
        .trim_target   (trim_target),
        .timeout_us    (timeout_us)
    );

    // LOCK DETECTOR
    logic detector_restart;
    logic detector_locked;
    logic detector_slip;

    qpll_lock_detect #(.WIDTH(COUNT_BITS), .WINDOW(LOCK_WINDOW)) lock_detect (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .enable     (state == ACQUIRE || state == LOCKED),
        .restart    (detector_restart),
        .difference (count_difference),
        .locked     (detector_locked),
        .slip       (detector_slip)
    );

    // COUNTING WINDOWS
    logic [COUNT_BITS-1:0] search_window;
    logic [COUNT_BITS-1:0] trim_window;
    logic [COUNT_BITS-1:0] window_count;
    logic [COUNT_BITS-1:0] fb_start;

    logic [3:0] search_shift;  // settings taken in START
    logic [3:0] trim_shift;
    logic [7:0] trim_goal;
    logic       force_band_set;
    logic       force_icp_set;
    logic       skip_trim_set;
    logic [2:0] icp_override_set;

    assign search_window = COUNT_BITS'(1) << search_shift;
    assign trim_window   = COUNT_BITS'(1) << trim_shift;
    assign window_count  = fb_count - fb_start;

    // LOCK POINT OF THE TRIMMED BAND
    logic [COUNT_BITS-1:0] count_mid;
    logic [COUNT_BITS-1:0] count_high;
    logic [COUNT_BITS-1:0] count_low;
    logic                  solve_start;
    logic                  solve_done;
    logic                  point_valid;
    logic                  point_above;
    logic [7:0]            point;
    logic [16:0]           point_slope;

    qpll_lock_point #(.WIDTH(COUNT_BITS)) lock_point (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .start      (solve_start),
        .window     (trim_window),
        .count_low  (count_low),
        .count_mid  (count_mid),
        .count_high (count_high),
        .done       (solve_done),
        .valid      (point_valid),
        .above      (point_above),
        .point      (point),
        .slope      (point_slope)
    );

    // The neighbour is trimmed once the lock point lies beyond 0.15 V. Half a band step is
    // 0.26 V or more at every corner, so a nearer neighbour is never missed.
    localparam logic [7:0] NEIGHBOUR_POINT = 8'd64;   // 0.15 V
    localparam logic [7:0] POINT_LIMIT     = 8'd238;  // 0.56 V

    logic [2:0]  band_candidate;
    logic [2:0]  neighbour_band;
    logic        neighbour_exists;
    logic        neighbour_pass;
    logic        try_neighbour;

    assign neighbour_band   = point_above ? band_candidate + 3'd1 : band_candidate - 3'd1;
    assign neighbour_exists = point_above ? band_candidate != 3'd7 : band_candidate != 3'd0;
    assign try_neighbour    = !neighbour_pass && !force_band_set && neighbour_exists
                              && (!point_valid || point >= NEIGHBOUR_POINT);

    // BAND CHOICE
    logic [2:0]  saved_band;
    logic [7:0]  saved_point;
    logic        saved_above;
    logic [16:0] saved_slope;
    logic        saved_valid;
    logic        current_nearer;
    logic [2:0]  final_band;
    logic [7:0]  final_point;
    logic        final_above;
    logic [16:0] final_slope;
    logic        final_valid;

    assign current_nearer = !neighbour_pass || (point_valid && (!saved_valid || point < saved_point));
    assign final_band     = current_nearer ? band_candidate : saved_band;
    assign final_point    = current_nearer ? point : saved_point;
    assign final_above    = current_nearer ? point_above : saved_above;
    assign final_slope    = current_nearer ? point_slope : saved_slope;
    assign final_valid    = current_nearer ? point_valid : saved_valid;

    // PUMP CODE
    // code + 1 = round(T / D), with D the count difference across 0.6 V at the lock point and
    // T the trim target, so the code follows the local gain and not the chord.
    // The choice, the products and their comparisons are registered in turn, because together
    // they take three cycles at the slow corner. SOLVE waits two cycles after done for them.
    logic [21:0] target_scaled;   // 128 T against 64 D
    logic [2:0]  chosen_band;
    logic [7:0]  chosen_point;
    logic        chosen_above;
    logic [16:0] chosen_slope;
    logic        chosen_valid;
    logic [2:0]  product_band;
    logic [7:0]  product_point;
    logic        product_above;
    logic        product_valid;
    logic [8:0][21:0] multiples;   // (2j - 1) D for j = 1 to 8, then 17 D
    logic [2:0]  code_band;
    logic        code_point_ok;
    logic [7:0]  code_point;
    logic        code_above;
    logic        code_valid;
    logic [8:0]  fits;            // (2j - 1) D <= 2 T for j = 1 to 8, then 17 D <= 2 T
    logic [1:0]  solve_finished;
    logic [3:0]  steps;
    logic        steps_over;
    logic        icp_in_range;
    logic [2:0]  icp_code;
    logic        calibration_fails;

    // HELD LOCK POINT
    // Standby holds the lines at the chosen band's lock point. The point is in 0.3 V / 128 of vd
    // and the level in 0.3 V / 64, so the level is the point halved and rounded.
    logic [8:0]  point_rounded;
    logic [6:0]  point_level;
    logic        held_valid;
    logic        held_above;
    logic [6:0]  held_level;

    assign point_rounded = {1'b0, code_point} + 9'd1;
    assign point_level   = point_rounded[8] ? 7'd127 : point_rounded[7:1];

    assign target_scaled = {7'd0, trim_goal, 7'd0};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            chosen_band    <= 3'd0;
            chosen_point   <= 8'd0;
            chosen_above   <= 1'b0;
            chosen_slope   <= 17'd0;
            chosen_valid   <= 1'b0;
            product_band   <= 3'd0;
            product_point  <= 8'd0;
            product_above  <= 1'b0;
            product_valid  <= 1'b0;
            multiples      <= '0;
            code_band      <= 3'd0;
            code_point_ok  <= 1'b0;
            code_point     <= 8'd0;
            code_above     <= 1'b0;
            code_valid     <= 1'b0;
            fits           <= 9'd0;
            solve_finished <= 2'd0;
        end else begin
            chosen_band    <= final_band;
            chosen_point   <= final_point;
            chosen_above   <= final_above;
            chosen_slope   <= final_slope;
            chosen_valid   <= final_valid;
            product_band   <= chosen_band;
            product_point  <= chosen_point;
            product_above  <= chosen_above;
            product_valid  <= chosen_valid;
            for (int j = 1; j <= 8; j++)
                multiples[j-1] <= 22'(2 * j - 1) * 22'(chosen_slope);
            multiples[8]   <= 22'd17 * 22'(chosen_slope);
            code_band      <= product_band;
            code_point_ok  <= product_point <= POINT_LIMIT;
            code_point     <= product_point;
            code_above     <= product_above;
            code_valid     <= product_valid;
            for (int k = 0; k <= 8; k++)
                fits[k] <= multiples[k] <= target_scaled;
            solve_finished <= {solve_finished[0], solve_done};
        end
    end

    assign steps             = 4'($countones(fits[7:0]));
    assign steps_over        = fits[8];
    assign icp_in_range      = steps != 4'd0 && !steps_over;
    assign icp_code          = (steps == 4'd0) ? 3'd0 : steps_over ? 3'd7 : 3'(steps - 4'd1);
    assign calibration_fails = !code_valid || !code_point_ok || (!force_icp_set && !icp_in_range);

    // SEQUENCER
    phase_t      phase;
    logic [15:0] timer;
    logic [2:0]  search_result;
    logic [2:0]  search_mask;
    logic [2:0]  search_next;
    logic [2:0]  band_select;
    logic [2:0]  icp_select;
    logic        codes_valid;
    logic [6:0]  prescale;
    logic [7:0]  elapsed_us;
    logic        slipped;    // lock lost once since the last release
    logic        counting;
    logic [COUNT_BITS-1:0] window_length;

    // The divider's preset puts the first fb rise one fb period after the window opens, so the
    // count is rounded down and a band at or below the target counts less than the window.
    assign search_next   = (window_count < search_window) ? (search_result | search_mask) : search_result;
    assign counting      = state == SEARCH || state == TRIM_MID || state == TRIM_HIGH || state == TRIM_LOW;
    assign window_length = (state == SEARCH) ? search_window : trim_window;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= BIAS;
            phase            <= SETTLE;
            timer            <= 16'(BIAS_WAIT - 1);
            search_result    <= 3'd0;
            search_mask      <= 3'b100;
            search_shift     <= 4'd8;
            trim_shift       <= 4'd11;
            trim_goal        <= 8'd137;
            force_band_set   <= 1'b0;
            force_icp_set    <= 1'b0;
            skip_trim_set    <= 1'b0;
            icp_override_set <= 3'd4;
            slipped          <= 1'b0;
            band_candidate   <= 3'd0;
            band_select      <= 3'd0;
            icp_select       <= 3'd4;
            band_found       <= 3'd0;
            icp_found        <= 3'd0;
            neighbour_pass   <= 1'b0;
            saved_band       <= 3'd0;
            saved_point      <= 8'd0;
            saved_above      <= 1'b0;
            saved_slope      <= 17'd0;
            saved_valid      <= 1'b0;
            count_mid        <= '0;
            count_high       <= '0;
            count_low        <= '0;
            solve_start      <= 1'b0;
            fb_start         <= '0;
            last_count       <= 8'd0;
            codes_valid      <= 1'b0;
            held_valid       <= 1'b0;
            held_above       <= 1'b0;
            held_level       <= LEVEL_TRIM;
            cal_fail         <= 1'b0;
            detector_restart <= 1'b0;
            prescale         <= 7'd0;
            elapsed_us       <= 8'd0;
        end else begin
            detector_restart <= 1'b0;
            solve_start      <= 1'b0;

            // relock timeout
            if (state == ACQUIRE) begin
                if (prescale == 7'(CYCLES_PER_US - 1)) begin
                    prescale <= 7'd0;
                    if (elapsed_us != 8'hFF)
                        elapsed_us <= elapsed_us + 8'd1;
                end else begin
                    prescale <= prescale + 7'd1;
                end
            end

            if (standby_sync && state != STANDBY && (state != BIAS || timer == 16'd0)) begin
                // Standby held through the bias wait goes straight to STANDBY, so the oscillator
                // and divider enables never pulse for the one cycle of START.
                state <= STANDBY;

            end else if (gap_seen && state != BIAS && state != STANDBY && state != CAL_FAIL) begin
                // a reference gap spoils every count in flight
                if (state == ACQUIRE || state == LOCKED) begin
                    state            <= ACQUIRE;
                    detector_restart <= 1'b1;
                    prescale         <= 7'd0;
                    elapsed_us       <= 8'd0;
                end else if (state == WAKE) begin
                    state <= WAKE;
                    timer <= 16'(OSC_START - 1);
                end else if (state == PUMP_ON) begin
                    // Back to PREPARE, so cp_en falls and a whole pump window follows the gap.
                    state <= PREPARE;
                    timer <= 16'(HOLD_SETTLE - 1);
                end else begin
                    state <= START;
                    timer <= 16'(HOLD_SETTLE - 1);
                end

            end else begin
                case (state)
                    BIAS: begin
                        if (timer == 16'd0) begin
                            state <= START;
                            timer <= 16'(HOLD_SETTLE - 1);
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end

                    START: begin
                        // Settings are taken here, so a write during the calibration waits for the next one.
                        codes_valid      <= 1'b0;
                        held_valid       <= 1'b0;
                        cal_fail         <= 1'b0;
                        neighbour_pass   <= 1'b0;
                        phase            <= SETTLE;
                        search_shift     <= search_log2;
                        trim_shift       <= trim_log2;
                        trim_goal        <= trim_target;
                        force_band_set   <= force_band;
                        force_icp_set    <= force_icp;
                        skip_trim_set    <= skip_trim;
                        icp_override_set <= icp_override;
                        if (timer != 16'd0) begin
                            timer <= timer - 16'd1;
                        end else if (force_band) begin
                            band_candidate <= band_override;
                            band_select    <= band_override;
                            if (skip_trim) begin
                                band_found  <= band_override;
                                icp_select  <= icp_override;
                                codes_valid <= 1'b1;
                                state       <= PREPARE;
                            end else begin
                                state <= TRIM_MID;
                            end
                            timer <= 16'(HOLD_SETTLE - 1);
                        end else begin
                            search_result <= 3'd0;
                            search_mask   <= 3'b100;
                            band_select   <= 3'b100;
                            state         <= SEARCH;
                            timer         <= 16'(BAND_SETTLE - 1);
                        end
                    end

                    SEARCH, TRIM_MID, TRIM_HIGH, TRIM_LOW: begin
                        if (timer != 16'd0) begin
                            timer <= timer - 16'd1;
                        end else begin
                            case (phase)
                                SETTLE: begin
                                    phase    <= COUNT;
                                    fb_start <= fb_count;
                                    timer    <= window_length - 16'd1;
                                end
                                COUNT: begin
                                    phase <= DRAIN;
                                    timer <= 16'(DRAIN_CYCLES - 1);
                                end
                                default: begin
                                    last_count <= window_count[7:0];
                                    phase      <= SETTLE;
                                    timer      <= 16'(HOLD_SETTLE - 1);
                                    case (state)
                                        SEARCH: begin
                                            if (search_mask == 3'b001) begin
                                                band_candidate <= search_next;
                                                band_select    <= search_next;
                                                if (skip_trim_set) begin
                                                    band_found  <= search_next;
                                                    icp_select  <= icp_override_set;
                                                    codes_valid <= 1'b1;
                                                    state       <= PREPARE;
                                                end else begin
                                                    state <= TRIM_MID;
                                                end
                                            end else begin
                                                search_result <= search_next;
                                                search_mask   <= search_mask >> 1;
                                                band_select   <= search_next | (search_mask >> 1);
                                                timer         <= 16'(BAND_SETTLE - 1);
                                            end
                                        end
                                        TRIM_MID: begin
                                            count_mid <= window_count;
                                            state     <= TRIM_HIGH;
                                        end
                                        TRIM_HIGH: begin
                                            count_high <= window_count;
                                            state      <= TRIM_LOW;
                                        end
                                        default: begin
                                            count_low   <= window_count;
                                            solve_start <= 1'b1;
                                            state       <= SOLVE;
                                        end
                                    endcase
                                end
                            endcase
                        end
                    end

                    SOLVE: begin
                        if (solve_finished[1])
                            state <= CHOOSE;
                    end

                    CHOOSE: begin
                        timer <= 16'(HOLD_SETTLE - 1);
                        if (try_neighbour) begin
                            saved_band     <= band_candidate;
                            saved_point    <= point;
                            saved_above    <= point_above;
                            saved_slope    <= point_slope;
                            saved_valid    <= point_valid;
                            neighbour_pass <= 1'b1;
                            band_candidate <= neighbour_band;
                            band_select    <= neighbour_band;
                            state          <= TRIM_MID;
                        end else begin
                            band_found <= code_band;
                            icp_found  <= icp_code;
                            if (calibration_fails) begin
                                cal_fail <= 1'b1;
                                state    <= CAL_FAIL;
                            end else begin
                                band_select <= code_band;
                                icp_select  <= force_icp_set ? icp_override_set : icp_code;
                                codes_valid <= 1'b1;
                                held_valid  <= 1'b1;
                                held_above  <= code_above;
                                held_level  <= point_level;
                                state       <= PREPARE;
                            end
                        end
                    end

                    PREPARE: begin
                        if (timer == 16'd0) begin
                            state <= PUMP_ON;
                            timer <= 16'(PUMP_LEAD - 1);
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end

                    // The pump's top sources start slower than its tails, and enabling it with the
                    // hold release dips the common mode of the lines. After the trims the pump
                    // therefore runs into the held lines for 1 us first, with the detector in reset.
                    PUMP_ON: begin
                        if (timer == 16'd0) begin
                            state <= RELEASE;
                            timer <= 16'(RELEASE_CYCLES - 1);
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end

                    // The first fb rise comes one fb period after the release and needs two more
                    // edges through the synchroniser, so the lock window takes its baseline once
                    // the count difference has settled.
                    RELEASE: begin
                        if (timer != 16'd0) begin
                            timer <= timer - 16'd1;
                        end else begin
                            state            <= ACQUIRE;
                            slipped          <= 1'b0;
                            detector_restart <= 1'b1;
                            prescale         <= 7'd0;
                            elapsed_us       <= 8'd0;
                        end
                    end

                    ACQUIRE: begin
                        if (detector_locked) begin
                            state <= LOCKED;
                        end else if (elapsed_us >= timeout_us) begin
                            state <= START;
                            timer <= 16'(HOLD_SETTLE - 1);
                        end
                    end

                    LOCKED: begin
                        // A false lock on a band that cannot hold the target slips again after one lock
                        // window, which is shorter than the relock timeout. A second slip since the
                        // release therefore starts a full calibration.
                        if (detector_slip || !detector_locked) begin
                            if (slipped) begin
                                state <= START;
                                timer <= 16'(HOLD_SETTLE - 1);
                            end else begin
                                state      <= ACQUIRE;
                                slipped    <= 1'b1;
                                prescale   <= 7'd0;
                                elapsed_us <= 8'd0;
                            end
                        end
                    end

                    STANDBY: begin
                        if (!standby_sync) begin
                            state <= WAKE;
                            timer <= 16'(OSC_START - 1);
                        end
                    end

                    // A gap that ends near the end of WAKE is still in the synchroniser when the
                    // timer runs out, so the release waits for it and WAKE starts again.
                    WAKE: begin
                        if (timer != 16'd0) begin
                            timer <= timer - 16'd1;
                        end else if (gap_flag) begin
                            timer <= 16'd0;
                        end else if (codes_valid) begin
                            // the pump ran through standby, so no lead
                            state <= RELEASE;
                            timer <= 16'(RELEASE_CYCLES - 1);
                        end else begin
                            state <= START;
                            timer <= 16'(HOLD_SETTLE - 1);
                        end
                    end

                    default: ;  // CAL_FAIL waits for en or standby
                endcase
            end
        end
    end

    // ANALOG CONTROLS
    // Decoded from the state one cycle late, so that every control is a flop output. hold and
    // loop_closed change on the same edge, and the detector stays in reset whenever hold is not 00.
    // cp_en is low at hold 10 and 11 except while standby holds the lines at the lock point.
    logic       loop_closed;
    logic       detector_free;
    logic       held_standby;
    logic [1:0] standby_hold;

    assign held_standby = (state == STANDBY || state == WAKE) && codes_valid;
    assign standby_hold = !held_valid ? HOLD_MID : held_above ? HOLD_HIGH : HOLD_LOW;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= 3'd0;
            icp         <= 3'd4;
            hold        <= HOLD_MID;
            level       <= LEVEL_TRIM;
            loop_closed <= 1'b0;
            cp_en       <= 1'b0;
            osc_en      <= 1'b0;
            div_en      <= 1'b0;
            buf_en      <= 1'b0;
            div_rst_n   <= 1'b0;
        end else begin
            band        <= band_select;
            icp         <= icp_select;
            osc_en      <= state != BIAS && state != STANDBY;
            div_en      <= state != BIAS && state != STANDBY;
            buf_en      <= state != BIAS && state != STANDBY;
            loop_closed <= state == RELEASE || state == ACQUIRE || state == LOCKED;
            cp_en       <= state == PUMP_ON || state == RELEASE || state == ACQUIRE || state == LOCKED
                           || held_standby;
            div_rst_n   <= state == RELEASE || state == ACQUIRE || state == LOCKED
                           || (counting && phase == COUNT);
            level       <= (held_standby && held_valid) ? held_level : LEVEL_TRIM;
            case (state)
                TRIM_HIGH:                 hold <= HOLD_HIGH;
                TRIM_LOW, SOLVE, CHOOSE:   hold <= HOLD_LOW;
                RELEASE, ACQUIRE, LOCKED:  hold <= HOLD_LOOP;
                STANDBY, WAKE:             hold <= held_standby ? standby_hold : HOLD_MID;
                default:                   hold <= HOLD_MID;
            endcase
        end
    end

    // The detector leaves reset on the falling edge after the release, so its first edges are the
    // next reference rise and the first fb rise. It returns to reset on the rising edge that
    // moves the hold, because the AND follows loop_closed down at once. The flop has no reset of
    // its own: loop_closed is cleared by rst_n and holds the detector in reset through the AND,
    // and the flop follows it on the next falling edge. An asynchronous clear here would be timed
    // as a half-cycle recovery path from the reset synchroniser across the whole reset tree.
    always_ff @(negedge ref_clk) begin
        detector_free <= loop_closed;
    end

    // The detector is also reset straight from ref_lost, so the filter keeps its charge
    // through a reference gap and the loop resumes near its lock point.
    assign pfd_rst = !(loop_closed && detector_free) || ref_lost;

    // LOCK AND LOSS OF LOCK
    logic lock_clear_n;
    logic lock_q;

    assign lock_clear_n = rst_n & ~ref_lost;

    always_ff @(posedge ref_clk or negedge lock_clear_n) begin
        if (!lock_clear_n)
            lock_q <= 1'b0;
        else
            lock_q <= state == LOCKED && !detector_slip && !gap_flag && !gap_seen && !standby_sync;
    end

    assign lock = lock_q;

    // lol is split so that each flop has a single asynchronous control. The ref_lost half is
    // cleared by en low even while ref_lost is still high, and needs no reference to be set.
    logic lol_slip;
    logic lol_lost;
    logic lost_clear_n;

    assign lost_clear_n = en && !clear_lol;

    always_ff @(posedge ref_lost or negedge lost_clear_n) begin
        if (!lost_clear_n)
            lol_lost <= 1'b0;
        else
            lol_lost <= 1'b1;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lol_slip <= 1'b0;
        else if (state == LOCKED && detector_slip)
            lol_slip <= 1'b1;
        else if (clear_lol)
            lol_slip <= 1'b0;
    end

    assign lol = lol_slip || lol_lost;

    // status bit 2 holds a gap until clear_lol, as lol does
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            gap_held <= 1'b0;
        else if (gap_seen)
            gap_held <= 1'b1;
        else if (clear_lol)
            gap_held <= 1'b0;
    end

    assign status = state;

endmodule

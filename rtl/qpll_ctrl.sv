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
    output logic       pfd_rst,
    output logic       cp_en,
    output logic       cmfb_en,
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
    localparam int OSC_START     = 16;
    localparam int BAND_SETTLE   = 8;
    localparam int DRAIN_CYCLES  = 6;     // fb count through the synchroniser and decoder
    localparam int LOCK_WINDOW   = 1024;
    localparam int CYCLES_PER_US = 100;

    localparam logic [1:0] HOLD_LOOP = 2'b00;
    localparam logic [1:0] HOLD_MID  = 2'b01;
    localparam logic [1:0] HOLD_HIGH = 2'b10;
    localparam logic [1:0] HOLD_LOW  = 2'b11;

    typedef enum logic [3:0] {
        BIAS      = 4'd0,
        START     = 4'd1,
        SEARCH    = 4'd2,
        TRIM_HIGH = 4'd3,
        TRIM_LOW  = 4'd4,
        CHOOSE    = 4'd5,
        PREPARE   = 4'd6,
        RELEASE   = 4'd7,
        ACQUIRE   = 4'd8,
        LOCKED    = 4'd9,
        STANDBY   = 4'd10,
        WAKE      = 4'd11,
        CAL_FAIL  = 4'd12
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

    // ref_lost rises while the reference is stopped, so it is caught by an asynchronous load
    // and cleared only after the synchroniser has passed it on. This flop and lol load from en
    // directly, because the synchronised reset never releases without a reference. refmon
    // holds ref_lost low while en is low, so the load value is 0 under reset and 1 on a gap.
    logic lost_load;

    assign lost_load = !en || ref_lost;

    always_ff @(posedge ref_clk or posedge lost_load) begin
        if (lost_load)
            gap_flag <= en;
        else if (gap_seen)
            gap_flag <= 1'b0;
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

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    assign fb_binary = gray_to_binary(fb_gray_sync);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_count  <= '0;
            ref_count <= '0;
        end else begin
            fb_count  <= fb_binary;
            ref_count <= ref_count + 1'b1;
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
        .ref_lost      (gap_seen),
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
        .difference (ref_count - fb_count),
        .locked     (detector_locked),
        .slip       (detector_slip)
    );

    // COUNTING WINDOWS
    logic [COUNT_BITS-1:0] search_window;
    logic [COUNT_BITS-1:0] trim_window;
    logic [COUNT_BITS-1:0] window_count;
    logic [COUNT_BITS-1:0] fb_start;

    assign search_window = COUNT_BITS'(1) << search_log2;
    assign trim_window   = COUNT_BITS'(1) << trim_log2;
    assign window_count  = fb_count - fb_start;

    // LOCK POINT OF THE TRIMMED BAND
    // With counts H at vd = +0.3 V and L at -0.3 V over a window of W, the lock point is
    // 0.3 V * (2W - H - L) / (H - L) on the straight line through both counts.
    logic [COUNT_BITS-1:0] count_high;
    logic [COUNT_BITS-1:0] count_low;
    logic signed [COUNT_BITS+2:0] offset_twice;
    logic signed [COUNT_BITS+2:0] chord_signed;
    logic [COUNT_BITS+2:0] offset_magnitude;
    logic [9:0]  magnitude;       // |2W - H - L|, saturated
    logic [9:0]  chord;           // H - L, saturated
    logic        chord_valid;
    logic        raise;
    logic [2:0]  band_candidate;
    logic [2:0]  neighbour_band;
    logic        neighbour_exists;
    logic        neighbour_pass;
    logic        try_neighbour;

    assign offset_twice     = $signed({2'b00, trim_window, 1'b0}) - $signed({3'b000, count_high})
                              - $signed({3'b000, count_low});
    assign chord_signed     = $signed({3'b000, count_high}) - $signed({3'b000, count_low});
    assign offset_magnitude = offset_twice[COUNT_BITS+2] ? -offset_twice : offset_twice;
    assign magnitude        = (offset_magnitude > 1023) ? 10'd1023 : offset_magnitude[9:0];
    assign chord_valid      = !chord_signed[COUNT_BITS+2] && chord_signed != 0;
    assign chord            = !chord_valid ? 10'd0 : (chord_signed > 1023) ? 10'd1023 : chord_signed[9:0];
    assign raise            = !offset_twice[COUNT_BITS+2] && offset_twice != 0;
    assign neighbour_band   = raise ? band_candidate + 3'd1 : band_candidate - 3'd1;
    assign neighbour_exists = raise ? band_candidate != 3'd7 : band_candidate != 3'd0;

    // The neighbour is trimmed once the lock point lies beyond a quarter of the chord
    // (0.15 V). Half a band step is 0.26 V or more at every corner, so a nearer neighbour
    // is never missed.
    assign try_neighbour = !neighbour_pass && !force_band && neighbour_exists
                           && (!chord_valid || {magnitude, 1'b0} > {1'b0, chord});

    // BAND CHOICE
    logic [2:0]  saved_band;
    logic [9:0]  saved_magnitude;
    logic [9:0]  saved_chord;
    logic        saved_valid;
    logic        current_nearer;
    logic [2:0]  final_band;
    logic [9:0]  final_magnitude;
    logic [9:0]  final_chord;
    logic        final_valid;

    assign current_nearer  = !neighbour_pass
                             || (chord_valid && (!saved_valid
                                 || 20'(magnitude) * 20'(saved_chord) < 20'(saved_magnitude) * 20'(chord)));
    assign final_band      = current_nearer ? band_candidate : saved_band;
    assign final_magnitude = current_nearer ? magnitude : saved_magnitude;
    assign final_chord     = current_nearer ? chord : saved_chord;
    assign final_valid     = current_nearer ? chord_valid : saved_valid;

    // PUMP CODE
    // The target is the chord at which code 4 (250 uA) is right, so the code is
    // round(5 * target / chord) - 1.
    logic [11:0] target_ten;
    logic [3:0]  steps;
    logic        steps_over;
    logic        icp_in_range;
    logic [2:0]  icp_code;
    logic        lock_point_ok;
    logic        calibration_fails;

    assign target_ten = 12'(trim_target) * 12'd10;

    always_comb begin
        steps = 4'd0;
        for (int j = 1; j <= 8; j++)
            if (16'(2 * j - 1) * 16'(final_chord) <= 16'(target_ten))
                steps = steps + 4'd1;
    end

    assign steps_over        = 16'd17 * 16'(final_chord) <= 16'(target_ten);
    assign icp_in_range      = steps != 4'd0 && !steps_over;
    assign icp_code          = (steps == 4'd0) ? 3'd0 : steps_over ? 3'd7 : 3'(steps - 4'd1);
    assign lock_point_ok     = 16'd15 * 16'(final_magnitude) <= 16'd28 * 16'(final_chord);
    assign calibration_fails = !final_valid || !lock_point_ok || (!force_icp && !icp_in_range);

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
    logic [COUNT_BITS-1:0] window_length;

    assign search_next   = (window_count <= search_window) ? (search_result | search_mask) : search_result;
    assign window_length = (state == SEARCH) ? search_window : trim_window;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= BIAS;
            phase            <= SETTLE;
            timer            <= 16'(BIAS_WAIT - 1);
            search_result    <= 3'd0;
            search_mask      <= 3'b100;
            band_candidate   <= 3'd0;
            band_select      <= 3'd0;
            icp_select       <= 3'd4;
            band_found       <= 3'd0;
            icp_found        <= 3'd0;
            neighbour_pass   <= 1'b0;
            saved_band       <= 3'd0;
            saved_magnitude  <= 10'd0;
            saved_chord      <= 10'd0;
            saved_valid      <= 1'b0;
            count_high       <= '0;
            count_low        <= '0;
            fb_start         <= '0;
            last_count       <= 8'd0;
            codes_valid      <= 1'b0;
            cal_fail         <= 1'b0;
            detector_restart <= 1'b0;
            prescale         <= 7'd0;
            elapsed_us       <= 8'd0;
        end else begin
            detector_restart <= 1'b0;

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

            if (standby_sync && state != BIAS && state != STANDBY) begin
                state <= STANDBY;

            end else if (gap_seen && state != BIAS && state != STANDBY && state != CAL_FAIL) begin
                // a reference gap spoils every count in flight
                if (state == ACQUIRE || state == LOCKED) begin
                    state            <= ACQUIRE;
                    detector_restart <= 1'b1;
                    prescale         <= 7'd0;
                    elapsed_us       <= 8'd0;
                end else if (state == WAKE) begin
                    timer <= 16'(OSC_START - 1);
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
                        codes_valid    <= 1'b0;
                        cal_fail       <= 1'b0;
                        neighbour_pass <= 1'b0;
                        phase          <= SETTLE;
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
                                state <= TRIM_HIGH;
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

                    SEARCH, TRIM_HIGH, TRIM_LOW: begin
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
                                    if (state == SEARCH) begin
                                        if (search_mask == 3'b001) begin
                                            band_candidate <= search_next;
                                            band_select    <= search_next;
                                            if (skip_trim) begin
                                                band_found  <= search_next;
                                                icp_select  <= icp_override;
                                                codes_valid <= 1'b1;
                                                state       <= PREPARE;
                                            end else begin
                                                state <= TRIM_HIGH;
                                            end
                                            timer <= 16'(HOLD_SETTLE - 1);
                                        end else begin
                                            search_result <= search_next;
                                            search_mask   <= search_mask >> 1;
                                            band_select   <= search_next | (search_mask >> 1);
                                            timer         <= 16'(BAND_SETTLE - 1);
                                        end
                                    end else if (state == TRIM_HIGH) begin
                                        count_high <= window_count;
                                        state      <= TRIM_LOW;
                                        timer      <= 16'(HOLD_SETTLE - 1);
                                    end else begin
                                        count_low <= window_count;
                                        state     <= CHOOSE;
                                    end
                                end
                            endcase
                        end
                    end

                    CHOOSE: begin
                        if (try_neighbour) begin
                            saved_band      <= band_candidate;
                            saved_magnitude <= magnitude;
                            saved_chord     <= chord;
                            saved_valid     <= chord_valid;
                            neighbour_pass  <= 1'b1;
                            band_candidate  <= neighbour_band;
                            band_select     <= neighbour_band;
                            state           <= TRIM_HIGH;
                            timer           <= 16'(HOLD_SETTLE - 1);
                        end else begin
                            band_found <= final_band;
                            icp_found  <= icp_code;
                            if (calibration_fails) begin
                                cal_fail <= 1'b1;
                                state    <= CAL_FAIL;
                            end else begin
                                band_select <= final_band;
                                icp_select  <= force_icp ? icp_override : icp_code;
                                codes_valid <= 1'b1;
                                state       <= PREPARE;
                                timer       <= 16'(HOLD_SETTLE - 1);
                            end
                        end
                    end

                    PREPARE: begin
                        if (timer == 16'd0)
                            state <= RELEASE;
                        else
                            timer <= timer - 16'd1;
                    end

                    RELEASE: begin
                        state            <= ACQUIRE;
                        detector_restart <= 1'b1;
                        prescale         <= 7'd0;
                        elapsed_us       <= 8'd0;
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
                        if (detector_slip || !detector_locked) begin
                            state      <= ACQUIRE;
                            prescale   <= 7'd0;
                            elapsed_us <= 8'd0;
                        end
                    end

                    STANDBY: begin
                        if (!standby_sync) begin
                            state <= WAKE;
                            timer <= 16'(OSC_START - 1);
                        end
                    end

                    WAKE: begin
                        if (timer != 16'd0) begin
                            timer <= timer - 16'd1;
                        end else if (codes_valid) begin
                            state <= RELEASE;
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
    // pfd_rst change on the same edge, and the detector stays in reset whenever hold is not 00.
    logic pfd_rst_q;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= 3'd0;
            icp       <= 3'd4;
            hold      <= HOLD_MID;
            pfd_rst_q <= 1'b1;
            cp_en     <= 1'b0;
            cmfb_en   <= 1'b0;
            osc_en    <= 1'b0;
            div_en    <= 1'b0;
            buf_en    <= 1'b0;
            div_rst_n <= 1'b0;
        end else begin
            band      <= band_select;
            icp       <= icp_select;
            cmfb_en   <= state != BIAS;
            osc_en    <= state != BIAS && state != STANDBY;
            div_en    <= state != BIAS && state != STANDBY;
            buf_en    <= state != BIAS && state != STANDBY;
            pfd_rst_q <= !(state == ACQUIRE || state == LOCKED);
            cp_en     <= state == RELEASE || state == ACQUIRE || state == LOCKED;
            div_rst_n <= state == RELEASE || state == ACQUIRE || state == LOCKED
                         || ((state == SEARCH || state == TRIM_HIGH || state == TRIM_LOW) && phase == COUNT);
            case (state)
                TRIM_HIGH:                 hold <= HOLD_HIGH;
                TRIM_LOW, CHOOSE:          hold <= HOLD_LOW;
                RELEASE, ACQUIRE, LOCKED:  hold <= HOLD_LOOP;
                default:                   hold <= HOLD_MID;
            endcase
        end
    end

    // The detector is also reset straight from ref_lost, so the filter keeps its charge
    // through a reference gap and the loop resumes near its lock point.
    assign pfd_rst = pfd_rst_q | ref_lost;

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

    always_ff @(posedge ref_clk or posedge lost_load) begin
        if (lost_load)
            lol <= en;
        else if (state == LOCKED && detector_slip)
            lol <= 1'b1;
        else if (clear_lol)
            lol <= 1'b0;
    end

    assign status = state;

endmodule

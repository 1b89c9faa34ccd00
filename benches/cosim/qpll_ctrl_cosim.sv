// Bench wrapper that runs the controller's RTL inside ngspice through d_cosim.
`timescale 1ps / 1fs

module qpll_ctrl_cosim #(
    parameter int DEPOSIT = 0,          // 1: start in DEPOSIT_STATE with the codes below
    parameter int DEPOSIT_STATE = 12,   // STANDBY, WAKE or PUMP_ON
    parameter int DEPOSIT_TIMER = 0,
    parameter int BAND = 0,
    parameter int ICP = 4,
    parameter int POINT_VALID = 0,      // 1: the band's lock point below is held in standby
    parameter int POINT = 0,            // |vd| of the lock point in 0.3 V / 128
    parameter int ABOVE = 0             // 1: lock point above vd = 0
) (
    input  logic [17:0] pins_in,
    output logic [28:0] pins_out,
    output logic [6:0]  level_out     // a port of its own, because the shim takes at most 32 bits a port
);

    // PINS
    // d_cosim takes one vector each way, so the order here is the order of the bench's
    // bracketed node lists, most significant bit first.
    logic       ref_clk, fb, en, standby, ref_lost, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [2:0] band, icp;
    logic [1:0] hold;
    logic [6:0] level;
    logic       pfd_rst, cp_en, osc_en, div_en, buf_en, div_rst_n, lock, lol;
    logic [3:0] status;
    logic       input_unknown;

    assign {reg_we, reg_wdata, reg_addr, ref_lost, standby, en, fb, ref_clk} = pins_in;
    assign pins_out = {input_unknown, status, lol, lock, div_rst_n, buf_en, div_en, osc_en, cp_en, pfd_rst,
                       hold, icp, band, reg_rdata};
    assign level_out = level;

    qpll_ctrl ctrl (
        .ref_clk   (ref_clk),
        .fb        (fb),
        .en        (en),
        .standby   (standby),
        .ref_lost  (ref_lost),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .icp       (icp),
        .hold      (hold),
        .level     (level),
        .pfd_rst   (pfd_rst),
        .cp_en     (cp_en),
        .osc_en    (osc_en),
        .div_en    (div_en),
        .buf_en    (buf_en),
        .div_rst_n (div_rst_n),
        .lock      (lock),
        .lol       (lol),
        .status    (status)
    );

    // UNKNOWN INPUTS
    // An input between the bridge thresholds reaches Icarus as x, and 0 to x and x to 1 are both
    // posedges, so every flop behind it would be clocked twice.
    initial input_unknown = 1'b0;

    always @(pins_in) begin
        if ($time > 0 && $isunknown(pins_in) && !input_unknown) begin
            input_unknown = 1'b1;
            $display("qpll_ctrl_cosim: unknown input bits %b at %0t ps", pins_in, $time);
        end
    end

    // DEPOSIT
    // d_cosim holds every output at zero through the operating point, so a run that starts
    // mid-sequence resets the registers for one femtosecond and then writes the state and the
    // outputs that it drives.
    localparam int STANDBY_STATE = 12;
    localparam int WAKE_STATE    = 13;
    localparam int PUMP_ON_STATE = 15;

    localparam logic       ASLEEP     = DEPOSIT_STATE == STANDBY_STATE;
    localparam logic       HELD       = DEPOSIT_STATE != PUMP_ON_STATE;   // standby hold, kept through WAKE
    localparam logic       POINT_HELD = HELD && POINT_VALID != 0;
    localparam logic [6:0] POINT_LEVEL = POINT >= 255 ? 7'd127 : 7'((POINT + 1) / 2);

    initial begin
        if (DEPOSIT != 0) begin
            if (DEPOSIT_STATE != STANDBY_STATE && DEPOSIT_STATE != WAKE_STATE && DEPOSIT_STATE != PUMP_ON_STATE) begin
                $display("qpll_ctrl_cosim: state %0d cannot be deposited", DEPOSIT_STATE);
                $finish;
            end
            if (POINT < 0 || POINT > 255 || (ABOVE != 0 && ABOVE != 1)) begin
                $display("qpll_ctrl_cosim: lock point %0d, above %0d out of range", POINT, ABOVE);
                $finish;
            end
            force ctrl.rst_n = 1'b0;
            force ctrl.flag_clear_n = 1'b0;
            force ctrl.lost_clear_n = 1'b0;
            #0.001;
            ctrl.reset_sync.first = 1'b1;
            ctrl.reset_sync.rst_n = 1'b1;
            ctrl.standby_sync_stage.first = ASLEEP;
            ctrl.standby_sync_stage.q = ASLEEP;
            case (DEPOSIT_STATE)
                STANDBY_STATE: ctrl.state = ctrl.STANDBY;
                WAKE_STATE:    ctrl.state = ctrl.WAKE;
                default:       ctrl.state = ctrl.PUMP_ON;
            endcase
            ctrl.timer = 16'(DEPOSIT_TIMER);
            ctrl.codes_valid = 1'b1;
            ctrl.held_valid = POINT_VALID != 0;
            ctrl.held_above = ABOVE != 0;
            ctrl.held_level = POINT_LEVEL;
            ctrl.band_candidate = 3'(BAND);
            ctrl.band_select = 3'(BAND);
            ctrl.band_found = 3'(BAND);
            ctrl.icp_select = 3'(ICP);
            ctrl.icp_found = 3'(ICP);

            // outputs of the deposited state, as the analog controls decode it
            ctrl.band = 3'(BAND);
            ctrl.icp = 3'(ICP);
            ctrl.hold = !POINT_HELD ? 2'b01 : ABOVE != 0 ? 2'b10 : 2'b11;
            ctrl.level = POINT_HELD ? POINT_LEVEL : 7'd64;
            ctrl.loop_closed = 1'b0;
            ctrl.detector_free = 1'b0;
            ctrl.cp_en = 1'b1;
            ctrl.osc_en = !ASLEEP;
            ctrl.div_en = !ASLEEP;
            ctrl.buf_en = !ASLEEP;
            ctrl.div_rst_n = 1'b0;
            release ctrl.rst_n;
            release ctrl.flag_clear_n;
            release ctrl.lost_clear_n;
        end
    end

endmodule

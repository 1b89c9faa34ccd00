// Register block of the controller, on the reference clock.
module qpll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // status
    input  logic       lock,
    input  logic       lol,
    input  logic       ref_lost,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [2:0] band_found,
    input  logic [2:0] icp_found,
    input  logic [7:0] last_count,

    // settings
    output logic       force_band,
    output logic       force_icp,
    output logic       skip_trim,
    output logic       clear_lol,
    output logic [2:0] band_override,
    output logic [2:0] icp_override,
    output logic [3:0] search_log2,   // clamped to 4..12
    output logic [3:0] trim_log2,     // clamped to 4..12
    output logic [7:0] trim_target,
    output logic [7:0] timeout_us     // no shorter than the lock window plus 2 us
);

    localparam logic [3:0] ADDR_CONTROL  = 4'h0;
    localparam logic [3:0] ADDR_BAND     = 4'h1;
    localparam logic [3:0] ADDR_ICP      = 4'h2;
    localparam logic [3:0] ADDR_SEARCH   = 4'h3;
    localparam logic [3:0] ADDR_TRIM     = 4'h4;
    localparam logic [3:0] ADDR_TARGET   = 4'h5;
    localparam logic [3:0] ADDR_TIMEOUT  = 4'h6;
    localparam logic [3:0] ADDR_STATUS   = 4'h8;
    localparam logic [3:0] ADDR_FOUND    = 4'h9;
    localparam logic [3:0] ADDR_ICP_SET  = 4'hA;
    localparam logic [3:0] ADDR_COUNT    = 4'hB;

    localparam logic [7:0] LOG2_LOW      = 8'd4;
    localparam logic [7:0] LOG2_HIGH     = 8'd12;
    localparam logic [7:0] TIMEOUT_FLOOR = 8'd13;  // 10.24 us lock window plus 2 us, rounded up

    logic [2:0] control;
    logic [7:0] search_setting;
    logic [7:0] trim_setting;
    logic [7:0] timeout_setting;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control         <= 3'b000;
            clear_lol       <= 1'b0;
            band_override   <= 3'd0;
            icp_override    <= 3'd4;
            search_setting  <= 8'd8;
            trim_setting    <= 8'd11;
            trim_target     <= 8'd137;
            timeout_setting <= 8'd16;
        end else begin
            clear_lol <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[3];
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: control         <= reg_wdata[2:0];
                    ADDR_BAND:    band_override   <= reg_wdata[2:0];
                    ADDR_ICP:     icp_override    <= reg_wdata[2:0];
                    ADDR_SEARCH:  search_setting  <= reg_wdata;
                    ADDR_TRIM:    trim_setting    <= reg_wdata;
                    ADDR_TARGET:  trim_target     <= reg_wdata;
                    ADDR_TIMEOUT: timeout_setting <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // EFFECTIVE SETTINGS
    function automatic logic [3:0] clamp_log2(input logic [7:0] value);
        if (value < LOG2_LOW)
            return LOG2_LOW[3:0];
        if (value > LOG2_HIGH)
            return LOG2_HIGH[3:0];
        return value[3:0];
    endfunction

    assign force_band  = control[0];
    assign force_icp   = control[1];
    assign skip_trim   = control[2];
    assign search_log2 = clamp_log2(search_setting);
    assign trim_log2   = clamp_log2(trim_setting);
    assign timeout_us  = (timeout_setting < TIMEOUT_FLOOR) ? TIMEOUT_FLOOR : timeout_setting;

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'h00;
        end else begin
            case (reg_addr)
                ADDR_CONTROL: reg_rdata <= {5'b00000, control};
                ADDR_BAND:    reg_rdata <= {5'b00000, band_override};
                ADDR_ICP:     reg_rdata <= {5'b00000, icp_override};
                ADDR_SEARCH:  reg_rdata <= search_setting;
                ADDR_TRIM:    reg_rdata <= trim_setting;
                ADDR_TARGET:  reg_rdata <= trim_target;
                ADDR_TIMEOUT: reg_rdata <= timeout_setting;
                ADDR_STATUS:  reg_rdata <= {state, cal_fail, ref_lost, lol, lock};
                ADDR_FOUND:   reg_rdata <= {5'b00000, band_found};
                ADDR_ICP_SET: reg_rdata <= {5'b00000, icp_found};
                ADDR_COUNT:   reg_rdata <= last_count;
                default:      reg_rdata <= 8'h00;
            endcase
        end
    end

endmodule

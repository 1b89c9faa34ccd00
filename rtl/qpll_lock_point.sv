// Lock point and local slope of a trimmed band, solved from its three counts by successive approximation.
module qpll_lock_point #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] window,
    input  logic [WIDTH-1:0] count_low,    // vd = -0.3 V
    input  logic [WIDTH-1:0] count_mid,    // vd = 0
    input  logic [WIDTH-1:0] count_high,   // vd = +0.3 V
    output logic             done,
    output logic             valid,
    output logic             above,        // lock point at positive vd
    output logic [7:0]       point,        // |vd| in 1/128 of 0.3 V, rounded down
    output logic [16:0]      slope         // count difference across 0.6 V at the lock point, times 64
);

    // QUADRATIC THROUGH THE COUNTS
    // With x = vd / 0.3 V, the count is M + (a/2) x + (b/2) x^2 where a = H - L and b = H + L - 2M.
    // For |x| = n / 128 on the side of the lock point, the count has not reached the window W while
    // 128 a n + b' n^2 <= 32768 |W - M|, where b' is b with the sign of x.
    localparam int LIMIT = 255;  // three times the chord of any band over 4096 cycles

    logic signed [WIDTH+1:0] offset;       // M - W
    logic signed [WIDTH+1:0] chord;        // H - L
    logic signed [WIDTH+2:0] bend;         // H + L - 2M
    logic [WIDTH+1:0]        offset_size;
    logic [WIDTH+2:0]        bend_size;
    logic                    in_range;
    logic [7:0]              distance;     // |W - M|
    logic [7:0]              chord_clip;
    logic signed [8:0]       bend_side;    // b'

    assign offset      = $signed({2'b00, count_mid}) - $signed({2'b00, window});
    assign chord       = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
    assign bend        = $signed({3'b000, count_high}) + $signed({3'b000, count_low})
                         - $signed({2'b00, count_mid, 1'b0});
    assign offset_size = offset[WIDTH+1] ? -offset : offset;
    assign bend_size   = bend[WIDTH+2] ? -bend : bend;
    assign in_range    = !chord[WIDTH+1] && chord != 0 && chord <= LIMIT && offset_size <= LIMIT
                         && bend_size <= LIMIT;
    assign distance    = in_range ? offset_size[7:0] : 8'd0;
    assign chord_clip  = in_range ? chord[7:0] : 8'd0;
    assign bend_side   = !in_range ? 9'sd0 : (offset[WIDTH+1] ? 9'(bend) : -9'(bend));

    // TRIAL POINT
    logic [7:0]          mask;
    logic                busy;
    logic                finishing;
    logic [8:0]          trial;
    logic [17:0]         trial_square;
    logic signed [25:0]  excess;        // 128 a n + b' n^2 - 32768 |W - M|
    logic signed [17:0]  local_slope;   // 64 a + b' n
    logic                short;

    assign trial        = finishing ? {1'b0, point} + 9'd1 : {1'b0, point | mask};
    assign trial_square = 18'(trial) * 18'(trial);
    assign excess       = $signed({11'd0, chord_clip, 7'd0}) * $signed({17'd0, trial})
                          + 26'(bend_side) * $signed({8'd0, trial_square})
                          - $signed({3'd0, distance, 15'd0});
    assign local_slope  = $signed({4'd0, chord_clip, 6'd0}) + 18'(bend_side) * $signed({9'd0, trial});

    // Points past the vertex of the quadratic count as beyond the lock point, so the search stays
    // on the rising part of the curve. A band that turns over before reaching the window is
    // refused through the slope test at the end.
    assign short = excess <= 0 && local_slope > 0;

    // SEARCH, ONE BIT A CYCLE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mask      <= 8'd0;
            busy      <= 1'b0;
            finishing <= 1'b0;
            done      <= 1'b0;
            valid     <= 1'b0;
            above     <= 1'b0;
            point     <= 8'd0;
            slope     <= 17'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                mask      <= 8'h80;
                busy      <= 1'b1;
                finishing <= 1'b0;
                valid     <= 1'b0;
                point     <= 8'd0;
            end else if (busy && !finishing) begin
                if (short)
                    point <= trial[7:0];
                mask <= mask >> 1;
                if (mask == 8'd1)
                    finishing <= 1'b1;
            end else if (busy) begin
                busy      <= 1'b0;
                finishing <= 1'b0;
                done      <= 1'b1;
                above     <= offset[WIDTH+1];
                valid     <= in_range && local_slope > 0;
                slope     <= local_slope > 0 ? 17'(local_slope) : 17'd0;
            end
        end
    end

endmodule

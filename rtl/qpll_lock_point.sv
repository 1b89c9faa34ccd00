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

    // The last count is written on the edge before start, so the differences are registered on
    // every edge and the operands are taken one cycle after start.
    logic signed [WIDTH+1:0] offset;       // M - W
    logic signed [WIDTH+1:0] chord;        // H - L
    logic signed [WIDTH+2:0] bend;         // H + L - 2M

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset <= '0;
            chord  <= '0;
            bend   <= '0;
        end else begin
            offset <= $signed({2'b00, count_mid}) - $signed({2'b00, window});
            chord  <= $signed({2'b00, count_high}) - $signed({2'b00, count_low});
            bend   <= $signed({3'b000, count_high}) + $signed({3'b000, count_low})
                      - $signed({2'b00, count_mid, 1'b0});
        end
    end

    logic [WIDTH+1:0]        offset_size;
    logic [WIDTH+2:0]        bend_size;
    logic                    in_range;
    logic [7:0]              distance;     // |W - M|
    logic [7:0]              chord_clip;
    logic signed [8:0]       bend_side;    // b'

    assign offset_size = offset[WIDTH+1] ? -offset : offset;
    assign bend_size   = bend[WIDTH+2] ? -bend : bend;
    assign in_range    = !chord[WIDTH+1] && chord != 0 && chord <= LIMIT && offset_size <= LIMIT
                         && bend_size <= LIMIT;
    assign distance    = in_range ? offset_size[7:0] : 8'd0;
    assign chord_clip  = in_range ? chord[7:0] : 8'd0;
    assign bend_side   = !in_range ? 9'sd0 : (offset[WIDTH+1] ? 9'(bend) : -9'(bend));

    // TRIAL POINT
    // With p the point so far and m the mask, the trial t = p + m gives
    //   128 a t + b' t^2 - 32768 |W - M| = m (128 a + 2 b' p + b' m) - residual m / 128
    //   64 a + b' t = 64 a + b' p + b' m
    // so a bit needs additions only. residual doubles every bit, which keeps the comparison
    // aligned. The sums are registered halfway, so that a bit takes two cycles.
    logic [7:0]          mask;
    logic                loading;
    logic                busy;
    logic                deciding;
    logic                range_held;
    logic [7:0]          chord_held;    // a
    logic signed [17:0]  bend_point;    // b' p
    logic signed [16:0]  bend_mask;     // b' m
    logic signed [33:0]  residual;      // (32768 |W - M| - 128 a p - b' p^2) 128 / m
    logic signed [19:0]  step;          // 128 a + 2 b' p + b' m
    logic signed [17:0]  local_slope;   // 64 a + b' t
    logic signed [19:0]  step_held;
    logic signed [17:0]  slope_held;
    logic signed [33:0]  remainder;     // residual - 128 step
    logic signed [17:0]  final_slope;   // 64 a + b' (n + 1) for the point n found
    logic                short;

    assign step        = $signed({5'd0, chord_held, 7'd0}) + $signed({bend_point[17], bend_point, 1'b0})
                         + 20'(bend_mask);
    assign local_slope = $signed({4'd0, chord_held, 6'd0}) + bend_point + 18'(bend_mask);
    assign remainder   = residual - $signed({{7{step_held[19]}}, step_held, 7'd0});

    // Points past the vertex of the quadratic count as beyond the lock point, so the search stays
    // on the rising part of the curve. A band that turns over before reaching the window is
    // refused through the slope test at the end.
    assign short = !remainder[33] && slope_held > 0;

    // On the last bit m = 1 and b' m = b', so the slope one step above the point found follows
    // from the same sums.
    assign final_slope = short ? slope_held + 18'(bend_mask) : slope_held;

    // SEARCH, ONE BIT IN TWO CYCLES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mask       <= 8'd0;
            loading    <= 1'b0;
            busy       <= 1'b0;
            deciding   <= 1'b0;
            range_held <= 1'b0;
            chord_held <= 8'd0;
            bend_point <= 18'sd0;
            bend_mask  <= 17'sd0;
            residual   <= 34'sd0;
            step_held  <= 20'sd0;
            slope_held <= 18'sd0;
            done       <= 1'b0;
            valid      <= 1'b0;
            above      <= 1'b0;
            point      <= 8'd0;
            slope      <= 17'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                loading <= 1'b1;
                busy    <= 1'b0;
                valid   <= 1'b0;
                point   <= 8'd0;
            end else if (loading) begin
                loading    <= 1'b0;
                busy       <= 1'b1;
                deciding   <= 1'b0;
                mask       <= 8'h80;
                range_held <= in_range;
                chord_held <= chord_clip;
                bend_point <= 18'sd0;
                bend_mask  <= $signed({bend_side[8], bend_side, 7'd0});
                residual   <= $signed({11'd0, distance, 15'd0});
            end else if (busy && !deciding) begin
                deciding   <= 1'b1;
                step_held  <= step;
                slope_held <= local_slope;
            end else if (busy) begin
                deciding <= 1'b0;
                if (short) begin
                    point      <= point | mask;
                    bend_point <= bend_point + 18'(bend_mask);
                    residual   <= remainder <<< 1;
                end else begin
                    residual   <= residual <<< 1;
                end
                mask      <= mask >> 1;
                bend_mask <= bend_mask >>> 1;
                if (mask == 8'd1) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    above <= offset[WIDTH+1];
                    valid <= range_held && final_slope > 0;
                    slope <= final_slope > 0 ? 17'(final_slope) : 17'd0;
                end
            end
        end
    end

endmodule

// Lock detector on the running difference of reference and fb edge counts.
module qpll_lock_detect #(
    parameter int WIDTH  = 16,
    parameter int WINDOW = 1024
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             restart,
    input  logic [WIDTH-1:0] difference,
    output logic             locked,
    output logic             slip
);

    localparam int CYCLE_BITS = $clog2(WINDOW);

    logic [WIDTH-1:0]      baseline;       // difference at the start of the window
    logic [WIDTH-1:0]      lock_baseline;  // difference when lock was declared
    logic [CYCLE_BITS-1:0] cycles;

    // DRIFT TESTS
    logic signed [WIDTH-1:0] window_drift;
    logic signed [WIDTH-1:0] lock_drift;
    logic                    steady;
    logic                    drifted;

    assign window_drift = $signed(difference - baseline);
    assign lock_drift   = $signed(difference - lock_baseline);
    assign steady       = (window_drift >= -1) && (window_drift <= 1);
    assign drifted      = (lock_drift >= 2) || (lock_drift <= -2);

    // WINDOW AND LOCK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked        <= 1'b0;
            slip          <= 1'b0;
            cycles        <= '0;
            baseline      <= '0;
            lock_baseline <= '0;
        end else begin
            slip <= 1'b0;
            if (!enable || restart) begin
                locked   <= 1'b0;
                cycles   <= '0;
                baseline <= difference;
            end else if (locked) begin
                // The baseline stays the one taken at lock, so a slow slip adds up to two
                // counts even when every window on its own drifts by less than one.
                if (drifted) begin
                    locked   <= 1'b0;
                    slip     <= 1'b1;
                    cycles   <= '0;
                    baseline <= difference;
                end
            end else if (!steady) begin
                cycles   <= '0;
                baseline <= difference;
            end else if (cycles == CYCLE_BITS'(WINDOW - 1)) begin
                locked        <= 1'b1;
                lock_baseline <= difference;
            end else begin
                cycles <= cycles + 1'b1;
            end
        end
    end

endmodule

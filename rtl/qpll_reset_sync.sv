// Reset synchroniser: en low clears at once, release waits two reference edges.
module qpll_reset_sync (
    input  logic clk,
    input  logic en,
    output logic rst_n
);

    logic first;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            first <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            first <= 1'b1;
            rst_n <= first;
        end
    end

endmodule

// Gray-coded count of fb rising edges, for the crossing into the reference domain.
module qpll_fb_counter #(
    parameter int WIDTH = 16
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;

    assign next_count = count + 1'b1;

    // The reset releases on a reference edge while div_rst_n still holds fb low, so this
    // domain needs no reset synchroniser of its own.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next_count;
            gray  <= next_count ^ (next_count >> 1);
        end
    end

endmodule

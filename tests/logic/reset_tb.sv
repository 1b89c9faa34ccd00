`timescale 1ns / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       ref_running = 1'b0;
    logic       fb = 1'b0;
    logic       en = 1'b1;
    logic       standby = 1'b0;
    logic       ref_lost = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [2:0] icp;
    logic [1:0] hold;
    logic [6:0] level;
    logic       pfd_rst;
    logic       cp_en;
    logic       osc_en;
    logic       div_en;
    logic       buf_en;
    logic       div_rst_n;
    logic       lock;
    logic       lol;
    logic [3:0] status;

    qpll_ctrl dut (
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

    always #5 if (ref_running) ref_clk = ~ref_clk;

    // UNKNOWN BIT COUNT
    integer unknown_bits = 0;
    integer checkpoints = 0;
    integer wrong_values = 0;

    task automatic check(input string name);
        logic [44:0] outputs;
        integer count;
        outputs = {reg_rdata, band, icp, hold, level, pfd_rst, cp_en, osc_en, div_en, buf_en,
                   div_rst_n, lock, lol, status};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        $display("checkpoint %0d %s: %0d unknown of %0d", checkpoints, name, count, $bits(outputs));
        unknown_bits += count;
        checkpoints++;
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            $display("wrong value: %s is %b, expected %b", name, actual, expected);
            wrong_values++;
        end
    endtask

    task automatic read_every_register(input string name);
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk) reg_addr = address[3:0];
            @(negedge ref_clk) check($sformatf("%s, register 0x%0h", name, address));
        end
    endtask

    initial begin
        // power-up state, no reference
        #5 en = 1'b0;
        #1 check("en low, no reference");
        expect_bit("lol with en low", lol, 1'b0);

        #20 en = 1'b1;
        #200 check("en released, no reference");
        ref_lost = 1'b1;
        #1 check("en released, reference flagged missing");
        expect_bit("lol with ref_lost high", lol, 1'b1);
        expect_bit("lock with ref_lost high", lock, 1'b0);

        // refmon empties 2 ns after en falls
        #50 en = 1'b0;
        #1 check("en low, ref_lost still high");
        expect_bit("lol with en low and ref_lost high", lol, 1'b0);
        #1 ref_lost = 1'b0;
        #1 check("en low again, no reference");
        expect_bit("lol with en low after ref_lost fell", lol, 1'b0);

        // en and ref_lost rise together, then en falls before refmon empties
        #10 en = 1'b1;
        ref_lost = 1'b1;
        #10 en = 1'b0;
        #2 ref_lost = 1'b0;
        #1 check("en pulsed with ref_lost high");
        expect_bit("lol after an en pulse with ref_lost high", lol, 1'b0);

        // reference running
        ref_running = 1'b1;
        #53 check("en low, reference running");
        en = 1'b1;
        #2 check("en released mid-cycle");
        repeat (3) @(posedge ref_clk);
        #1 check("en released, three reference edges");
        expect_bit("lol with the reference running", lol, 1'b0);
        repeat (150) @(posedge ref_clk);
        #1 check("en released, bias wait over");
        expect_bit("lol after the bias wait", lol, 1'b0);
        reg_addr = 4'h8;
        repeat (2) @(posedge ref_clk);
        #1 expect_bit("status lol bit after the bias wait", reg_rdata[1], 1'b0);
        expect_bit("status ref_lost bit after the bias wait", reg_rdata[2], 1'b0);
        read_every_register("running");
        repeat (300) @(posedge ref_clk);
        #1 check("en released, oscillator started");

        #3 en = 1'b0;
        #0.001 check("en low while running");
        read_every_register("en low");

        $display("checkpoints %0d", checkpoints);
        $display("wrong_values %0d", wrong_values);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset test done");
        $finish;
    end

endmodule

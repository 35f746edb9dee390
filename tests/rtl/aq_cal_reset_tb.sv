// Reset test of aq_cal that counts unknown output bits in reset and after its release.

`timescale 1ns / 1ps

module aq_cal_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       enable = 1'bx;
    logic [7:0] code = 8'bx;
    logic       comp_out = 1'bx;
    logic [7:0] cp, cn;
    logic [5:0] trim;
    logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk, ready;

    aq_cal dut (
        .clk, .rst_n, .enable, .code, .comp_out,
        .cp, .cn, .trim, .trim_half, .qfg_short, .cal_load,
        .cal_swap, .comp_az, .comp_clk, .ready
    );

    wire [28:0] outputs = {ready, comp_clk, comp_az, cal_swap, cal_load, qfg_short,
                           trim_half, trim, cn, cp};

    int unknown_bits = 0;
    int worst = 0;

    // Counts the unknown bits now and reports each one once per check.
    task automatic count_unknown(input string label);
        int count;
        count = 0;
        for (int index = 0; index < 29; index++)
            if ($isunknown(outputs[index])) begin
                count++;
                $display("unknown output bit %0d (%s): %b", index, label, outputs[index]);
            end
        if (count > worst) worst = count;
    endtask

    initial begin
        // Reset asserted, inputs unknown, no clock yet
        #1 rst_n = 1'b0;
        #4 count_unknown("reset, no clock");

        // Clock running, inputs still unknown
        repeat (4) begin
            #15.625 clk = 1'b1;
            #15.625 clk = 1'b0;
        end
        count_unknown("reset, clock running");

        // Known inputs, still in reset
        enable = 1'b0;
        code = 8'd0;
        comp_out = 1'b0;
        #20 count_unknown("reset, inputs known");

        // Released, enable low
        #10 rst_n = 1'b1;
        repeat (4) begin
            #15.625 clk = 1'b1;
            #15.625 clk = 1'b0;
            count_unknown("released, idle");
        end

        // Whole calibration and run with known inputs
        enable = 1'b1;
        for (int cycle = 0; cycle < 600; cycle++) begin
            comp_out = cycle[3] ^ cycle[6];
            code = cycle[7:0];
            #15.625 clk = 1'b1;
            #15.625 clk = 1'b0;
            count_unknown($sformatf("released, cycle %0d after enable", cycle));
        end

        unknown_bits = worst;
        $display("reset_unknown_bits = %0d", unknown_bits);
        if (unknown_bits == 0)
            $display("1 passed, 0 failed");
        else
            $display("0 passed, 1 failed");
        $finish;
    end

endmodule

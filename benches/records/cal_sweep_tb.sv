// Calibrates the model with aq_cal over many offsets and writes the code and the offset left after each.

`timescale 1ns / 1ps

module cal_sweep_tb;

    localparam real PERIOD_NS = 31.25;
    localparam int  TIMEOUT   = 1000;
    localparam int  RUN_PAIRS = 8;         // code 128 and 127 in turn, 8 cycles each

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [7:0] code = 8'd128;
    logic       comp_out;
    logic [7:0] cp, cn;
    logic [5:0] trim;
    logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk, ready;
    real        outp, outn;

    aq_cal dut (.*);
    ashquad_model model (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // SETTINGS
    // Noise at a decision, converter and comparator together: the calibration_noise row's .noise
    // estimate at tt, 38.7 nA at 3 sigma on the output, times the 34 kOhm of both crossed legs.
    // The model's own comp_noise_v holds the comparator's share alone.
    real   noise_v  = 0.438e-3;
    int    seed     = 20261225;
    real   first_a  = -4.5e-6;
    real   last_a   = 4.5e-6;
    int    points   = 721;
    string out_file = "cal_sweep.txt";

    // Offset in run: codes 128 and 127 put opposite inputs on the converter, so their mean
    // output is the offset left.
    task automatic run_offset(output real offset_left);
        real sum;
        sum = 0.0;
        for (int pair = 0; pair < RUN_PAIRS; pair++) begin
            code = 8'd128;
            repeat (8) @(negedge clk);
            sum += outp - outn;
            code = 8'd127;
            repeat (8) @(negedge clk);
            sum += outp - outn;
        end
        offset_left = sum / (2.0 * RUN_PAIRS);
        code = 8'd128;
    endtask

    initial begin
        int handle, cycles;
        real offset, left;
        void'($value$plusargs("noise_v=%g", noise_v));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("first_a=%g", first_a));
        void'($value$plusargs("last_a=%g", last_a));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("out=%s", out_file));
        #1;
        model.comp_noise_v = noise_v;
        model.comp_seed = seed;
        model.step_ns = PERIOD_NS;
        if (points < 2) begin
            $display("sweep_error = %0d points", points);
            $fatal(1);
        end
        handle = $fopen(out_file, "w");
        if (handle == 0) begin
            $display("sweep_error = cannot write %s", out_file);
            $fatal(1);
        end

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        // the reset synchroniser releases the logic two cycles after rst_n
        repeat (3) @(negedge clk);
        for (int point = 0; point < points; point++) begin
            offset = first_a + (last_a - first_a) * point / (points - 1);
            model.offset_a = offset;
            @(negedge clk);
            enable = 1'b1;
            cycles = 0;
            while (!ready && cycles < TIMEOUT) begin
                @(negedge clk);
                cycles++;
            end
            if (!ready) begin
                $display("sweep_error = no ready at offset %g A", offset);
                $fatal(1);
            end
            run_offset(left);
            $fdisplay(handle, "%.6e %0d %.6e %0d", offset, trim, left, cycles);
            @(negedge clk);
            enable = 1'b0;
            repeat (3) @(negedge clk);
        end
        $fclose(handle);
        $display("trim_unit_a = %g", model.trim_unit_a);
        $display("trim_half_a = %g", model.trim_half_a);
        $display("comp_noise_v = %g", model.comp_noise_v);
        $display("comp_offset_v = %g", model.comp_offset_v);
        $display("rcal_ohm = %g", model.rcal_ohm);
        $display("rcal_leg_error = %g", model.rcal_leg_error);
        $display("sweep_points = %0d", points);
        $finish;
    end

endmodule

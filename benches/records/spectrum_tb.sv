// Runs the model on many periods of the full-scale sine and writes its differential output over them.

`timescale 1ns / 1fs

module spectrum_tb;

    localparam real SAMPLE_NS  = 31.25;
    localparam int  CODES      = 32;       // samples in one 1 MHz period
    localparam real RELEASE_NS = 400.0;
    localparam real START_NS   = 1000.0;

    logic [7:0] cp = 8'd128, cn = 8'd128;
    logic [5:0] trim = 6'b100000;
    logic       trim_half = 1'b0, qfg_short = 1'b1, cal_load = 1'b1, cal_swap = 1'b0;
    logic       comp_az = 1'b0, comp_clk = 1'b0;
    logic       comp_out;
    real        outp, outn;

    ashquad_model model (.*);

    string codes_file = "codes.txt";
    string out_file   = "spectrum.txt";
    int    settle     = 16;      // periods before the window, many bootstrap time constants
    int    periods    = 256;
    int    points     = 1024;    // the model's own update grid
    logic [7:0] codes [CODES];

    // CODES OF ONE PERIOD
    initial begin
        int handle, value;
        void'($value$plusargs("codes=%s", codes_file));
        handle = $fopen(codes_file, "r");
        if (handle == 0) begin
            $display("spectrum_error = cannot open %s", codes_file);
            $fatal(1);
        end
        for (int index = 0; index < CODES; index++) begin
            if ($fscanf(handle, "%d", value) != 1 || value < 0 || value > 255) begin
                $display("spectrum_error = code %0d of %s unreadable", index, codes_file);
                $fatal(1);
            end
            codes[index] = value[7:0];
        end
        $fclose(handle);
    end

    // STREAM
    initial begin
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("periods=%d", periods));
        #(RELEASE_NS) qfg_short = 1'b0;
        #(START_NS - RELEASE_NS) cal_load = 1'b0;
        for (int sample = 0; sample < (settle + periods) * CODES; sample++) begin
            #(START_NS + sample * SAMPLE_NS - $realtime);
            cp = codes[sample % CODES];
            cn = ~codes[sample % CODES];
        end
    end

    // SAMPLES
    // On an even grid of whole periods, read just after the model's own update at the same instant
    initial begin
        int handle;
        real grid_ns, window_ns;
        void'($value$plusargs("out=%s", out_file));
        void'($value$plusargs("points=%d", points));
        model.step_ns = 1000.0 / points;
        handle = $fopen(out_file, "w");
        if (handle == 0) begin
            $display("spectrum_error = cannot write %s", out_file);
            $fatal(1);
        end
        #1;
        window_ns = START_NS + settle * 1000.0;
        for (int point = 0; point < periods * points; point++) begin
            grid_ns = window_ns + point * 1000.0 / points;
            #(grid_ns + 0.01 - $realtime);
            $fdisplay(handle, "%.12e", outp - outn);
        end
        $fclose(handle);
        $display("spectrum_periods = %0d", periods);
        $display("spectrum_points = %0d", points);
        $finish;
    end

endmodule

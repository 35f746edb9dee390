// Runs the model on a code stream file in the running state and writes the pin currents over whole periods.

`timescale 1ns / 1fs

module stream_tb;

    logic [7:0] cp = 8'd128, cn = 8'd128;
    logic [5:0] trim = 6'b100000;
    logic       trim_half = 1'b0, qfg_short = 1'b1, cal_load = 1'b0, cal_swap = 1'b0;
    logic       comp_az = 1'b0, comp_clk = 1'b0;
    logic       comp_out;
    real        outp, outn;

    ashquad_model model (.*);

    // SETTINGS
    // The transistor path holds both ladders at 128, opens the QFG short at 0.4 us and starts the
    // stream at 1 us; its measured period starts at 1.5 us.
    string out_file    = "model_wave.txt";
    real   release_ns  = 400.0;
    real   window_ns   = 1500.0;
    int    periods     = 1;
    int    points      = 1024;

    // CODE STREAM
    // The true ladder takes each code and the inverted ladder its complement.
    logic [7:0] code;

    code_stream #(.START_NS(1000.0)) stream (.code);

    always @(code) begin
        cp = code;
        cn = ~code;
    end

    initial begin
        void'($value$plusargs("release_ns=%g", release_ns));
        #(release_ns) qfg_short = 1'b0;
    end

    // SAMPLES
    // One line a point, on an even grid of whole periods from the window's start and its end point,
    // read just after the model's own update at the same instant.
    initial begin : samples
        int handle;
        real grid_ns;
        void'($value$plusargs("out=%s", out_file));
        void'($value$plusargs("window_ns=%g", window_ns));
        void'($value$plusargs("periods=%d", periods));
        handle = $fopen(out_file, "w");
        if (handle == 0) begin
            $display("stream_error = cannot write %s", out_file);
            $fatal(1);
        end
        for (int point = 0; point <= periods * points; point++) begin
            grid_ns = window_ns + point * 1000.0 / points;
            #(grid_ns + 0.01 - $realtime);
            $fdisplay(handle, "%.6e %.9e %.9e", grid_ns * 1.0e-9, outp, outn);
        end
        $fclose(handle);
        $display("model_points = %0d", periods * points + 1);
        $finish;
    end

endmodule

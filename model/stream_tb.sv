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
    string stream_file = "benches/data/stream.txt";
    string out_file    = "model_wave.txt";
    real   release_ns  = 400.0;
    real   start_ns    = 1000.0;
    real   window_ns   = 1500.0;
    int    periods     = 1;
    int    points      = 1024;

    // CODE STREAM
    // Lines hold a time in ns and eight bits, MSB first, each written as 0s or 1s.
    initial begin : stream
        int   handle, count;
        int   bits [8];
        real  time_ns;
        string line;
        logic [7:0] code;
        void'($value$plusargs("stream=%s", stream_file));
        void'($value$plusargs("start_ns=%g", start_ns));
        handle = $fopen(stream_file, "r");
        if (handle == 0) begin
            $display("stream_error = cannot open %s", stream_file);
            $fatal(1);
        end
        count = 0;
        while (!$feof(handle)) begin
            if ($fgets(line, handle) == 0)
                break;
            if (line.len() == 0 || line[0] == "*" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%fn %ds %ds %ds %ds %ds %ds %ds %ds", time_ns,
                        bits[7], bits[6], bits[5], bits[4], bits[3], bits[2], bits[1], bits[0]) != 9) begin
                $display("stream_error = unreadable line: %s", line);
                $fatal(1);
            end
            for (int index = 0; index < 8; index++) begin
                if (bits[index] != 0 && bits[index] != 1) begin
                    $display("stream_error = unreadable bits: %s", line);
                    $fatal(1);
                end
                code[index] = bits[index][0];
            end
            #(start_ns + time_ns - $realtime);
            cp = code;
            cn = ~code;
            count++;
        end
        $fclose(handle);
        if (count < 32) begin
            $display("stream_error = %0d codes in %s", count, stream_file);
            $fatal(1);
        end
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

// Drives the model through every code from mid-scale and writes the differential output at each.

`timescale 1ns / 1fs

module ramp_tb;

    localparam real RELEASE_NS = 400.0;
    localparam real START_NS   = 1000.0;
    localparam real HOLD_NS    = 500.0;    // 19 time constants of the ladder pole
    // Rest at mid-scale between codes, six bootstrap time constants at its 57 kHz corner,
    // so that every code starts from the same state.
    localparam real REST_NS    = 16000.0;
    localparam real STEP_NS    = 31.25;    // the model moves exactly between inputs; one update a cycle

    logic [7:0] cp = 8'd128, cn = 8'd128;
    logic [5:0] trim = 6'b100000;
    logic       trim_half = 1'b0, qfg_short = 1'b1, cal_load = 1'b1, cal_swap = 1'b0;
    logic       comp_az = 1'b0, comp_clk = 1'b0;
    logic       comp_out;
    real        outp, outn;

    ashquad_model model (.*);

    string out_file = "ramp.txt";

    initial begin
        int handle;
        model.step_ns = STEP_NS;
        void'($value$plusargs("out=%s", out_file));
        handle = $fopen(out_file, "w");
        if (handle == 0) begin
            $display("ramp_error = cannot write %s", out_file);
            $fatal(1);
        end

        // release at mid-scale, as the calibration leaves it
        #(RELEASE_NS) qfg_short = 1'b0;
        #(START_NS - RELEASE_NS) cal_load = 1'b0;

        // The QFG coupling's high-pass would carry each code's level into the next. The opposite
        // code first, for as long, brings the stored level back to where it started at the sample.
        for (int code = 0; code < 256; code++) begin
            #(REST_NS);
            cp = ~code[7:0];
            cn = code[7:0];
            #(HOLD_NS);
            cp = code[7:0];
            cn = ~code[7:0];
            #(HOLD_NS);
            $fdisplay(handle, "%0d %.12e", code, outp - outn);
            cp = 8'd128;
            cn = 8'd128;
        end
        $fclose(handle);
        $display("gm_s = %g", model.gm_s);
        $display("vrefh_v = %g", model.vrefh_v);
        $display("vrefl_v = %g", model.vrefl_v);
        $display("ramp_codes = 256");
        $finish;
    end

endmodule

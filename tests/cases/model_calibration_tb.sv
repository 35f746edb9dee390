// Calibration logic around the real-number model, as the whole-circuit bench runs it, for the two review cases.

`timescale 1ns / 1fs

module model_calibration_tb;

    localparam real PERIOD_NS = 31.25;
    localparam int  POINTS    = 1024;

    logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
    logic [7:0] code;
    logic       comp_out;
    logic [7:0] cp, cn;
    logic [5:0] trim;
    logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk, ready;
    real        outp, outn;

    aq_cal logic_block (
        .clk, .rst_n, .enable, .code, .comp_out,
        .cp, .cn, .trim, .trim_half, .qfg_short, .cal_load,
        .cal_swap, .comp_az, .comp_clk, .ready
    );

    ashquad_model model (.*);

    // SEQUENCE
    // as the whole-circuit bench: reset released at 1.2 us, enable at 1.5 us, codes from t = 0
    always #(PERIOD_NS / 2.0) clk = ~clk;
    initial begin
        #1200 rst_n = 1'b1;
        #300 enable = 1'b1;
    end

    code_stream stream (.code);

    // FIRST DECISION
    // the legs' difference when autozero ends, and when the latch clock rises with the legs crossed
    real legs_stored = 0.0, legs_crossed = 0.0;
    int  stored_count = 0, crossed_count = 0;

    always @(negedge comp_az) if (enable && stored_count++ == 0) legs_stored = model.legp - model.legn;
    always @(posedge comp_clk) if (crossed_count++ == 0) legs_crossed = model.legp - model.legn;

    // RUNNING STATE
    // trim code at 20 us, and the mean of outp - outn over the period from 19.5 us
    initial begin : result
        real sum;
        sum = 0.0;
        #19500;
        for (int point = 0; point < POINTS; point++) begin
            #(19500.0 + point * 1000.0 / POINTS + 0.01 - $realtime);
            sum += outp - outn;
        end
        if (!ready || stored_count == 0 || crossed_count == 0) begin
            $display("case_error = no calibration (ready %b, %0d autozero ends, %0d decisions)", ready, stored_count, crossed_count);
            $fatal(1);
        end
        $display("case_legs_chopped_v = %.9e", legs_crossed - legs_stored);
        $display("case_trim_code = %0d", trim);
        $display("case_offset_a = %.9e", sum / POINTS);
        $finish;
    end

endmodule

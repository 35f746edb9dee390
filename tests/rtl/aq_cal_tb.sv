// Self-checking testbench of aq_cal around an ideal comparator and trim law.

`timescale 1ns / 1ps

module aq_cal_tb;

    localparam real PERIOD_NS     = 31.25;
    localparam real UNIT_NA       = 50.0;
    localparam real TOLERANCE_NA  = 0.01;
    localparam real SWEEP_START   = -3000.0;
    localparam real SWEEP_STEP    = 37.0;
    localparam int  SWEEP_POINTS  = 163;
    // Ready rises READY_CYCLES after the first edge that samples the synchronised enable, and
    // the synchroniser's SYNC_CYCLES lie between the port and that edge. A change at the port is
    // taken by the first rising edge after it, except that one within RACE_NS of an edge may be
    // taken by that edge or the next, the synchroniser's one cycle of uncertainty.
    localparam int  READY_CYCLES  = 560;
    localparam int  SYNC_CYCLES   = 2;
    localparam real RACE_NS       = 0.5;
    localparam int  PHASES        = 12;
    localparam int  NEGEDGE_PHASE = 6;     // the phase at which the older cases change enable
    localparam int  TIMEOUT       = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [7:0] code = 8'd0;
    logic       comp_out = 1'b0;
    logic [7:0] cp, cn;
    logic [5:0] trim;
    logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk, ready;

    aq_cal dut (
        .clk, .rst_n, .enable, .code, .comp_out,
        .cp, .cn, .trim, .trim_half, .qfg_short, .cal_load,
        .cal_swap, .comp_az, .comp_clk, .ready
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int  failures = 0;
    int  passed = 0;
    int  failed = 0;
    int  edge_count = 0;
    real offset_na = 0.0;

    always @(posedge clk) edge_count <= edge_count + 1;

    function automatic real residual(input real offset, input logic [5:0] k, input logic half);
        residual = offset + (2.0 * k - 63.0) * UNIT_NA - (half ? UNIT_NA : 0.0);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
    endtask

    // IDEAL COMPARATOR
    // Decides on the chopped sum at the latch clock and holds it, with a
    // short delay because the real output is asynchronous to clk.
    int decisions = 0;

    always @(posedge comp_clk) begin
        decisions++;
        if (rst_n && enable) begin
            if (!cal_swap)
                fail("comp_clk rose with cal_swap low");
            if (comp_az)
                fail("comp_clk rose during autozero");
        end
        comp_out <= #3 (residual(offset_na, trim, trim_half) > 0.0);
    end

    // SEQUENCE MONITORS
    logic previous_az = 1'b1;
    logic previous_swap = 1'b0;
    logic previous_short = 1'b1;
    logic previous_half = 1'b1;

    always @(negedge clk) begin
        if (rst_n) begin
            if (cal_swap && comp_az)
                fail("cal_swap and comp_az both high");
            if (comp_clk && !cal_swap && enable)
                fail("comp_clk high with cal_swap low");
            if (cal_swap && !previous_swap && previous_az)
                fail("cal_swap rose without an idle cycle after comp_az");
            // An abort returns to settle at once, so the gap is required only while enabled.
            if (comp_az && !previous_az && previous_swap && enable)
                fail("comp_az rose without an idle cycle after cal_swap");
            if (!qfg_short && previous_short) begin
                if (cp != 8'd128 || cn != 8'd128)
                    fail($sformatf("qfg_short fell with cp = %0d, cn = %0d", cp, cn));
                if (trim_half || previous_half)
                    fail("qfg_short fell less than a cycle after trim_half");
                if (!cal_load)
                    fail("qfg_short fell after cal_load");
            end
        end
        previous_az    = comp_az;
        previous_swap  = cal_swap;
        previous_short = qfg_short;
        previous_half  = trim_half;
    end

    // CHECKS
    task automatic check_settle(input string label);
        if (cp !== 8'd128 || cn !== 8'd128 || trim !== 6'b100000 || trim_half !== 1'b1 ||
            qfg_short !== 1'b1 || cal_load !== 1'b1 || cal_swap !== 1'b0 ||
            comp_az !== 1'b1 || comp_clk !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s: not in settle (cp %b cn %b trim %b half %b short %b load %b swap %b az %b clk %b ready %b)",
                           label, cp, cn, trim, trim_half, qfg_short, cal_load, cal_swap,
                           comp_az, comp_clk, ready));
    endtask

    `include "enable_phases.svh"

    // The code that a search with the ideal comparator ends on
    function automatic logic [5:0] search_code(input real offset);
        logic [5:0] k;
        k = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            k[bit_index] = 1'b1;
            if (residual(offset, k, 1'b1) > 0.0)
                k[bit_index] = 1'b0;
        end
        return k;
    endfunction

    task automatic check_run(input string label);
        logic [7:0] sent;
        repeat (4) begin
            sent = $urandom;
            code = sent;
            @(negedge clk);
            if (cp !== sent || cn !== ~sent)
                fail($sformatf("%s: cp %0d cn %0d for code %0d", label, cp, cn, sent));
        end
        if (cal_load || qfg_short || trim_half || cal_swap || comp_clk)
            fail($sformatf("%s: calibration control left high in run", label));
    endtask

    task automatic run_offset(input real offset, input bit detail);
        int  first_edge, latency, failures_before;
        real final_na;
        failures_before = failures;
        offset_na = offset;
        start_sequence(first_edge);
        wait_ready(first_edge, latency);
        if (!ready_in_time(latency))
            fail($sformatf("offset %.1f nA: ready after %0d cycles", offset, latency));
        if (decisions != 6)
            fail($sformatf("offset %.1f nA: %0d comparator decisions", offset, decisions));
        final_na = residual(offset, trim, 1'b0);
        if (final_na > UNIT_NA + TOLERANCE_NA || final_na < -UNIT_NA - TOLERANCE_NA)
            fail($sformatf("offset %.1f nA: trim %b leaves %.1f nA", offset, trim, final_na));
        if (detail)
            check_run($sformatf("offset %.1f nA", offset));
        stop_sequence();
        if (failures == failures_before) passed++; else failed++;
    endtask

    task automatic run_abort(input int abort_cycle, input real offset);
        int first_edge, latency, failures_before;
        real final_na;
        failures_before = failures;
        offset_na = offset;
        start_sequence(first_edge);
        while (edge_count - first_edge < abort_cycle) @(negedge clk);
        enable = 1'b0;
        first_edge = edge_count;
        wait_drop(first_edge, $sformatf("abort at cycle %0d", abort_cycle), 1'b0);
        repeat (5) @(negedge clk);
        check_settle($sformatf("abort at cycle %0d, later", abort_cycle));
        start_sequence(first_edge);
        wait_ready(first_edge, latency);
        if (!ready_in_time(latency))
            fail($sformatf("restart after abort at %0d: ready after %0d cycles", abort_cycle, latency));
        final_na = residual(offset, trim, 1'b0);
        if (final_na > UNIT_NA + TOLERANCE_NA || final_na < -UNIT_NA - TOLERANCE_NA)
            fail($sformatf("restart after abort at %0d: %.1f nA left", abort_cycle, final_na));
        stop_sequence();
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Enable raised and dropped at given phases of the clock: ready in time, and the code of
    // the search that the ideal comparator gives, which the cases at the falling edge also give.
    task automatic run_phased(input real offset, input int raise_phase, input int drop_phase);
        int  first_edge, latency, failures_before;
        bit  uncertain;
        real final_na;
        string label;
        failures_before = failures;
        label = $sformatf("offset %.1f nA, enable raised %.3f ns and dropped %.3f ns after an edge",
                          offset, phase_ns(raise_phase), phase_ns(drop_phase));
        offset_na = offset;
        start_sequence_at(raise_phase, first_edge, uncertain);
        wait_ready(first_edge, latency, uncertain);
        if (!ready_in_time(latency, uncertain))
            fail($sformatf("%s: ready after %0d cycles", label, latency));
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions", label, decisions));
        if (trim !== search_code(offset))
            fail($sformatf("%s: code %0d against %0d", label, trim, search_code(offset)));
        final_na = residual(offset, trim, 1'b0);
        if (final_na > UNIT_NA + TOLERANCE_NA || final_na < -UNIT_NA - TOLERANCE_NA)
            fail($sformatf("%s: trim %b leaves %.1f nA", label, trim, final_na));
        check_run(label);
        stop_sequence_at(drop_phase, label);
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Enable dropped mid-sequence at one phase and raised again at another
    task automatic run_abort_phased(input int abort_cycle, input real offset, input int drop_phase,
                                    input int raise_phase);
        int first_edge, latency, failures_before;
        bit uncertain;
        real final_na;
        string label;
        failures_before = failures;
        label = $sformatf("abort at cycle %0d, %.3f ns after an edge, raised again %.3f ns after one",
                          abort_cycle, phase_ns(drop_phase), phase_ns(raise_phase));
        offset_na = offset;
        start_sequence(first_edge);
        while (edge_count - first_edge < abort_cycle) @(negedge clk);
        set_enable_at(drop_phase, 1'b0, first_edge, uncertain);
        wait_drop(first_edge, label, 1'b0, uncertain);
        repeat (5) @(negedge clk);
        check_settle({label, ", later"});
        start_sequence_at(raise_phase, first_edge, uncertain);
        wait_ready(first_edge, latency, uncertain);
        if (!ready_in_time(latency, uncertain))
            fail($sformatf("%s: ready after %0d cycles on restart", label, latency));
        if (trim !== search_code(offset))
            fail($sformatf("%s: code %0d against %0d", label, trim, search_code(offset)));
        final_na = residual(offset, trim, 1'b0);
        if (final_na > UNIT_NA + TOLERANCE_NA || final_na < -UNIT_NA - TOLERANCE_NA)
            fail($sformatf("%s: %.1f nA left", label, final_na));
        stop_sequence_at(drop_phase, {label, ", stopped"});
        if (failures == failures_before) passed++; else failed++;
    endtask

    // SEQUENCE
    initial begin
        int seed;
        seed = 20240611;
        void'($urandom(seed));

        repeat (3) @(negedge clk);
        check_settle("in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_settle("idle after reset");

        // Offset sweep
        for (int point = 0; point < SWEEP_POINTS; point++)
            run_offset(SWEEP_START + point * SWEEP_STEP, point % 20 == 0);
        run_offset(3000.0, 1'b1);
        run_offset(-23.8, 1'b0);
        run_offset(23.8, 1'b0);

        // Enable dropped mid-sequence
        run_abort(20, 430.0);
        run_abort(256 + 48 * 2 + 30, -1234.0);
        run_abort(256 + 48 * 5 + 42, 777.0);
        run_abort(552, -200.0);

        // Enable raised and dropped at every phase, five offsets each
        for (int point = 0; point < 5; point++)
            for (int phase = 0; phase < PHASES; phase++)
                run_phased(-2500.0 + 1234.5 * point + 11.1 * phase, phase, phase * 5 + point);

        // Enable dropped mid-sequence at every phase
        for (int phase = 0; phase < PHASES; phase++)
            run_abort_phased((phase % 4 == 0) ? 20 : (phase % 4 == 1) ? 256 + 48 * 2 + 30 :
                             (phase % 4 == 2) ? 256 + 48 * 5 + 42 : 552,
                             -1700.0 + 290.0 * phase, phase, phase + 6);

        $display("bench_failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

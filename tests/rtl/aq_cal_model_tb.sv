// Self-checking testbench of aq_cal around the real-number model of the analog part.

`timescale 1ns / 1ps

module aq_cal_model_tb;

    localparam real PERIOD_NS      = 31.25;
    // Ready rises READY_CYCLES after the first edge that samples the synchronised enable, and
    // the enable synchroniser's SYNC_CYCLES lie between the port and that edge. A change at the
    // port is taken by the first rising edge after it, except that one within RACE_NS of an edge
    // may be taken by that edge or the next, the synchroniser's one cycle of uncertainty.
    localparam int  READY_CYCLES   = 560;
    localparam int  SYNC_CYCLES    = 2;
    localparam real RACE_NS        = 0.5;
    localparam int  PHASES         = 12;
    localparam int  RESET_CYCLES   = 2;       // reset synchroniser, from the release of rst_n
    localparam int  SETTLE_CYCLES  = 256;
    localparam int  STEP_CYCLES    = 48;
    localparam int  TIMEOUT        = 1000;
    localparam int  SEED           = 20261225;
    // Noise at a decision, converter and comparator together: the calibration_noise row's .noise
    // estimate at tt, 38.7 nA at 3 sigma on the output, times the 34 kOhm of both crossed legs.
    // The model's own comp_noise_v holds the comparator's share alone.
    localparam real NOISE_V        = 0.438e-3;
    localparam real NOISE_SIGMAS   = 6.0;     // a decision this far from its threshold never flips
    localparam real RUN_TOLERANCE  = 2.0e-9;  // offset in run against the trim law
    localparam real SWEEP_START    = -4.5e-6;
    localparam real SWEEP_STEP     = 37.0e-9;
    localparam int  SWEEP_POINTS   = 244;
    localparam int  RUN_PAIRS      = 8;       // code 128 and 127 in turn, 8 cycles each
    // The model moves each state exactly at every input change, so one update a cycle is enough
    // for the pins that the bench reads, and takes a thirtieth of the default's run time.
    localparam real MODEL_STEP_NS  = PERIOD_NS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [7:0] code = 8'd128;
    logic       comp_out;
    logic [7:0] cp, cn;
    logic [5:0] trim;
    logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk, ready;
    real        outp, outn;

    aq_cal dut (
        .clk, .rst_n, .enable, .code, .comp_out,
        .cp, .cn, .trim, .trim_half, .qfg_short, .cal_load,
        .cal_swap, .comp_az, .comp_clk, .ready
    );

    ashquad_model model (
        .cp, .cn, .trim, .trim_half, .qfg_short, .cal_load, .cal_swap, .comp_az, .comp_clk,
        .comp_out, .outp, .outn
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int  failures = 0;
    int  passed = 0;
    int  failed = 0;
    int  edge_count = 0;
    real worst_excess = 0.0;   // beyond half a step, within the span
    real worst_run_error = 0.0;

    always @(posedge clk) edge_count <= edge_count + 1;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
    endtask

    // TRIM LAW
    function automatic real residual(input real offset, input int k, input bit half);
        return offset + (2.0 * k - 63.0) * model.trim_unit_a - (half ? model.trim_half_a : 0.0);
    endfunction

    // Comparator offset and noise as output current at a crossed decision
    function automatic real decision_scale();
        return model.rcal_ohm * (2.0 + model.rcal_leg_error);
    endfunction

    function automatic real noise_margin();
        return (NOISE_SIGMAS * model.comp_noise_v + (model.comp_offset_v < 0.0 ? -model.comp_offset_v
                : model.comp_offset_v)) / decision_scale();
    endfunction

    // Codes that a search may end on: the one within half a step, or its neighbour when noise
    // near a threshold can flip a decision. Beyond the span only the end code.
    function automatic bit code_allowed(input real offset, input int k);
        real left, half_step;
        left = residual(offset, k, 1'b0);
        half_step = model.trim_unit_a;
        if (k == 0 && residual(offset, 0, 1'b0) > half_step)
            return 1'b1;
        if (k == 63 && residual(offset, 63, 1'b0) < -half_step)
            return 1'b1;
        return (left <= half_step + noise_margin()) && (left >= -half_step - noise_margin());
    endfunction

    // COMPARATOR DECISIONS
    int decisions = 0;

    always @(posedge comp_clk) begin
        decisions++;
        if (rst_n && enable) begin
            if (!cal_swap)
                fail("comp_clk rose with cal_swap low");
            if (comp_az)
                fail("comp_clk rose during autozero");
        end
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
            if (ready && (cal_load || qfg_short || trim_half))
                fail("ready with a calibration control still high");
        end
        previous_az    = comp_az;
        previous_swap  = cal_swap;
        previous_short = qfg_short;
        previous_half  = trim_half;
    end

    // CHECKS
    function automatic bit in_settle();
        return cp === 8'd128 && cn === 8'd128 && trim === 6'b100000 && trim_half === 1'b1 &&
               qfg_short === 1'b1 && cal_load === 1'b1 && cal_swap === 1'b0 &&
               comp_az === 1'b1 && comp_clk === 1'b0 && ready === 1'b0;
    endfunction

    task automatic check_settle(input string label);
        if (!in_settle())
            fail($sformatf("%s: not in settle (cp %b cn %b trim %b half %b short %b load %b swap %b az %b clk %b ready %b)",
                           label, cp, cn, trim, trim_half, qfg_short, cal_load, cal_swap,
                           comp_az, comp_clk, ready));
    endtask

    `include "enable_phases.svh"

    // The code that a search without noise ends on
    function automatic int search_code(input real offset);
        int k;
        k = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            k = k | (1 << bit_index);
            if (residual(offset, k, 1'b1) > 0.0)
                k = k & ~(1 << bit_index);
        end
        return k;
    endfunction

    // Codes and controls in run
    task automatic check_codes(input string label);
        logic [7:0] sent;
        repeat (4) begin
            sent = $urandom;
            code = sent;
            @(negedge clk);
            if (cp !== sent || cn !== ~sent)
                fail($sformatf("%s: cp %0d cn %0d for code %0d", label, cp, cn, sent));
        end
        if (cal_load || qfg_short || trim_half || cal_swap || comp_clk || comp_az)
            fail($sformatf("%s: calibration control high in run", label));
    endtask

    // Offset in run, read from the model's pins. Codes 128 and 127 put opposite inputs on the
    // converter, so their mean output is the offset left.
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

    // Final code, and the offset that the model leaves in run
    task automatic check_result(input string label, input real offset);
        real left, measured, excess, error;
        left = residual(offset, trim, 1'b0);
        if (!code_allowed(offset, trim))
            fail($sformatf("%s: code %0d leaves %.1f nA", label, trim, left * 1.0e9));
        if (!ready)
            fail($sformatf("%s: ready low after the search", label));
        excess = (left < 0.0 ? -left : left) - model.trim_unit_a;
        if (offset >= -64.0 * model.trim_unit_a && offset <= 64.0 * model.trim_unit_a && excess > worst_excess)
            worst_excess = excess;
        run_offset(measured);
        error = measured - left;
        if (error < 0.0)
            error = -error;
        if (error > worst_run_error)
            worst_run_error = error;
        if (error > RUN_TOLERANCE)
            fail($sformatf("%s: %.2f nA in run against %.2f nA for code %0d", label,
                           measured * 1.0e9, left * 1.0e9, trim));
    endtask

    task automatic calibrate(input real offset, input bit detail);
        int  first_edge, latency, failures_before;
        string label;
        failures_before = failures;
        label = $sformatf("offset %.1f nA", offset * 1.0e9);
        model.offset_a = offset;
        start_sequence(first_edge);
        wait_ready(first_edge, latency);
        if (!ready_in_time(latency))
            fail($sformatf("%s: ready after %0d cycles", label, latency));
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions", label, decisions));
        check_result(label, offset);
        if (detail)
            check_codes(label);
        stop_sequence();
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Enable dropped at a cycle after its rise, then raised again
    task automatic abort(input int abort_cycle, input real offset);
        int  first_edge, latency, failures_before;
        string label;
        failures_before = failures;
        label = $sformatf("enable dropped at cycle %0d", abort_cycle);
        model.offset_a = offset;
        start_sequence(first_edge);
        while (edge_count - first_edge < abort_cycle) @(negedge clk);
        enable = 1'b0;
        first_edge = edge_count;
        wait_drop(first_edge, label, 1'b0);
        repeat (5) @(negedge clk);
        check_settle({label, ", later"});
        start_sequence(first_edge);
        wait_ready(first_edge, latency);
        if (!ready_in_time(latency))
            fail($sformatf("%s: ready after %0d cycles on restart", label, latency));
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions on restart", label, decisions));
        check_result(label, offset);
        stop_sequence();
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Reset asserted between edges at a cycle after enable, with enable held high
    task automatic reset_at(input int reset_cycle, input string phase, input real offset);
        int  first_edge, latency, failures_before;
        string label;
        failures_before = failures;
        label = $sformatf("reset in %s at cycle %0d", phase, reset_cycle);
        model.offset_a = offset;
        start_sequence(first_edge);
        while (edge_count - first_edge < reset_cycle) @(negedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #1 check_settle(label);
        repeat (3) @(negedge clk);
        check_settle({label, ", held"});
        rst_n = 1'b1;
        first_edge = edge_count;
        decisions = 0;
        wait_ready(first_edge, latency, 1'b0, RESET_CYCLES);
        if (latency != READY_CYCLES + RESET_CYCLES + SYNC_CYCLES)
            fail($sformatf("%s: ready after %0d cycles on release", label, latency));
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions after release", label, decisions));
        check_result(label, offset);
        stop_sequence();
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Enable raised and dropped at given phases of the clock. The offset lies at the centre of
    // code k, so every decision is at least a unit from its threshold and noise cannot move the
    // code: each phase must give the code of the search without noise.
    task automatic calibrate_phased(input int k, input int raise_phase, input int drop_phase);
        int  first_edge, latency, failures_before;
        bit  uncertain;
        real offset;
        string label;
        failures_before = failures;
        offset = -(2.0 * k - 63.0) * model.trim_unit_a;
        label = $sformatf("offset %.1f nA, enable raised %.3f ns and dropped %.3f ns after an edge",
                          offset * 1.0e9, phase_ns(raise_phase), phase_ns(drop_phase));
        model.offset_a = offset;
        start_sequence_at(raise_phase, first_edge, uncertain);
        wait_ready(first_edge, latency, uncertain);
        if (!ready_in_time(latency, uncertain))
            fail($sformatf("%s: ready after %0d cycles", label, latency));
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions", label, decisions));
        if (trim !== search_code(offset))
            fail($sformatf("%s: code %0d against %0d", label, trim, search_code(offset)));
        check_result(label, offset);
        check_codes(label);
        stop_sequence_at(drop_phase, label);
        if (failures == failures_before) passed++; else failed++;
    endtask

    // Enable dropped mid-sequence at one phase and raised again at another
    task automatic abort_phased(input int abort_cycle, input int k, input int drop_phase,
                                input int raise_phase);
        int  first_edge, latency, failures_before;
        bit  uncertain;
        real offset;
        string label;
        failures_before = failures;
        offset = -(2.0 * k - 63.0) * model.trim_unit_a;
        label = $sformatf("enable dropped at cycle %0d, %.3f ns after an edge, raised again %.3f ns after one",
                          abort_cycle, phase_ns(drop_phase), phase_ns(raise_phase));
        model.offset_a = offset;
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
        if (decisions != 6)
            fail($sformatf("%s: %0d comparator decisions on restart", label, decisions));
        if (trim !== search_code(offset))
            fail($sformatf("%s: code %0d against %0d", label, trim, search_code(offset)));
        check_result(label, offset);
        stop_sequence_at(drop_phase, {label, ", stopped"});
        if (failures == failures_before) passed++; else failed++;
    endtask

    // SEQUENCE
    initial begin
        int seed;
        seed = SEED;
        void'($urandom(seed));

        // Noise on with a fixed seed, after the model has read its plusargs
        #1;
        model.comp_noise_v = NOISE_V;
        model.comp_seed = SEED;
        model.step_ns = MODEL_STEP_NS;

        repeat (3) @(negedge clk);
        check_settle("in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_settle("idle after reset");

        // Offsets across the span and beyond it
        for (int point = 0; point < SWEEP_POINTS; point++)
            calibrate(SWEEP_START + point * SWEEP_STEP, point % 20 == 0);
        calibrate(0.0, 1'b1);
        calibrate(model.trim_unit_a, 1'b0);
        calibrate(-model.trim_unit_a, 1'b0);
        calibrate(64.0 * model.trim_unit_a, 1'b0);
        calibrate(-64.0 * model.trim_unit_a, 1'b0);
        calibrate(10.0e-6, 1'b1);
        calibrate(-10.0e-6, 1'b1);

        // Enable dropped in settle, in search steps, in release and in run
        abort(20, 430.0e-9);
        abort(SETTLE_CYCLES + STEP_CYCLES * 2 + 30, -1234.0e-9);
        abort(SETTLE_CYCLES + STEP_CYCLES * 5 + 42, 777.0e-9);
        abort(552, -200.0e-9);
        abort(700, 2500.0e-9);

        // Reset in each phase
        reset_at(100, "settle", 1500.0e-9);
        for (int step = 0; step < 6; step++)
            reset_at(SETTLE_CYCLES + STEP_CYCLES * step + 10 + 6 * step,
                     $sformatf("search step %0d", step), -2800.0e-9 + 1000.0e-9 * step);
        reset_at(552, "release", 321.0e-9);
        reset_at(620, "run", -321.0e-9);

        // Enable raised and dropped at every phase, five codes each
        for (int point = 0; point < 5; point++)
            for (int phase = 0; phase < PHASES; phase++)
                calibrate_phased(3 + 14 * point + phase % 3, phase, phase * 5 + point);

        // Enable dropped in settle, a search step, release and run at every phase
        for (int phase = 0; phase < PHASES; phase++)
            abort_phased((phase % 4 == 0) ? 20 : (phase % 4 == 1) ? SETTLE_CYCLES + STEP_CYCLES * 3 + 26 :
                         (phase % 4 == 2) ? 552 : 700, 5 * phase + 2, phase, phase + 6);

        $display("comp_noise_mv = %.4f", model.comp_noise_v * 1.0e3);
        $display("worst_excess_na = %.2f", worst_excess * 1.0e9);
        $display("worst_run_error_na = %.3f", worst_run_error * 1.0e9);
        $display("bench_failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

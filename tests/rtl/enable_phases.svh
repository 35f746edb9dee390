// PHASES OF ENABLE
// Times after a rising edge at which enable changes: at the edge itself, within 0.5 ns after
// and before it, at the falling edge, and between them over the whole period.
function automatic real phase_ns(input int index);
    case (index % PHASES)
        0:       phase_ns = 0.0;
        1:       phase_ns = 0.1;
        2:       phase_ns = 0.4;
        3:       phase_ns = 4.0;
        4:       phase_ns = 8.0;
        5:       phase_ns = 12.0;
        6:       phase_ns = PERIOD_NS / 2.0;
        7:       phase_ns = 19.5;
        8:       phase_ns = 23.5;
        9:       phase_ns = 27.5;
        10:      phase_ns = PERIOD_NS - 0.4;
        default: phase_ns = PERIOD_NS - 0.1;
    endcase
endfunction

// Sets enable at a phase after the next rising edge and returns the count of the first edge
// that may sample it: the next one, or the edge within RACE_NS before the change, which
// uncertain then marks. A change at the edge itself races the first register, as in silicon.
task automatic set_enable_at(input int phase, input logic level, output int first_edge,
                             output bit uncertain);
    @(posedge clk);
    if (phase_ns(phase) > 0.0)
        #(phase_ns(phase));
    enable = level;
    // edge_count counts an edge only after its time step, so at the edge itself it is still that edge's count
    first_edge = (phase_ns(phase) > 0.0 && phase_ns(phase) <= RACE_NS) ? edge_count - 1 : edge_count;
    uncertain = phase_ns(phase) <= RACE_NS || phase_ns(phase) >= PERIOD_NS - RACE_NS;
endtask

// Raises enable between edges and returns the edge count of the next
// rising edge, the first one that samples it.
task automatic start_sequence(output int first_edge);
    @(negedge clk);
    enable = 1'b1;
    first_edge = edge_count;
    decisions = 0;
endtask

task automatic start_sequence_at(input int phase, output int first_edge, output bit uncertain);
    set_enable_at(phase, 1'b1, first_edge, uncertain);
    decisions = 0;
endtask

// The edge, counted from the first that may sample enable, on which the synchronised enable
// may change: SYNC_CYCLES - 1 when that first edge takes the change, one more when an
// uncertain change is taken by the next edge.
function automatic bit sync_in_time(input int sync_edge, input bit uncertain);
    return sync_edge == SYNC_CYCLES - 1 || (uncertain && sync_edge == SYNC_CYCLES);
endfunction

// Returns the cycles from the first edge that may sample the rise of enable, or the release
// of rst_n (delay being the cycles of its synchroniser), to the edge that raises ready. The
// synchronised enable must rise in time (sync_in_time), and ready exactly READY_CYCLES after
// the first edge that samples the synchronised enable.
task automatic wait_ready(input int first_edge, output int latency, input bit uncertain = 1'b0,
                          input int delay = 0);
    int cycles, sync_edge;
    cycles = 0;
    latency = -1;
    sync_edge = -1;
    while (cycles < TIMEOUT && latency < 0) begin
        @(negedge clk);
        cycles++;
        if (edge_count - first_edge == 1)
            check_settle("first cycle after enable");
        if (sync_edge < 0 && dut.enable_sync === 1'b1)
            sync_edge = edge_count - first_edge - 1;
        if (ready)
            latency = edge_count - first_edge - 1;
    end
    if (!sync_in_time(sync_edge - delay, uncertain))
        fail($sformatf("synchronised enable rose %0d edges after the first that may sample enable", sync_edge));
    else if (latency >= 0 && latency != sync_edge + 1 + READY_CYCLES)
        fail($sformatf("ready %0d cycles after the first edge that samples the synchronised enable",
                       latency - sync_edge - 1));
endtask

// Enable to ready at the port, from the first edge that may sample enable: the synchroniser's
// latency and the sequence's, one cycle more when an uncertain change is taken late.
function automatic bit ready_in_time(input int latency, input bit uncertain = 1'b0);
    return latency == READY_CYCLES + SYNC_CYCLES || (uncertain && latency == READY_CYCLES + SYNC_CYCLES + 1);
endfunction

// After enable falls, the synchronised enable must fall in time (sync_in_time), every control
// keeps its state until then (when from_run), and the next edge puts every control in settle.
task automatic wait_drop(input int first_edge, input string label, input bit from_run,
                         input bit uncertain = 1'b0);
    int cycles, sync_edge;
    cycles = 0;
    sync_edge = -1;
    while (cycles < SYNC_CYCLES + 3 && sync_edge < 0) begin
        @(negedge clk);
        cycles++;
        if (dut.enable_sync === 1'b0)
            sync_edge = edge_count - first_edge - 1;
        else if (from_run && ready !== 1'b1)
            fail($sformatf("%s: ready fell before the synchronised enable", label));
    end
    if (!sync_in_time(sync_edge, uncertain))
        fail($sformatf("%s: synchronised enable fell %0d edges after the first that may sample enable",
                       label, sync_edge));
    if (from_run && ready !== 1'b1)
        fail($sformatf("%s: ready fell on the edge that took the synchronised enable low", label));
    @(negedge clk);
    check_settle(label);
endtask

task automatic stop_sequence();
    int first_edge;
    code = 8'd128;
    @(negedge clk);
    enable = 1'b0;
    first_edge = edge_count;
    wait_drop(first_edge, "disabling", 1'b1);
    repeat (3) @(negedge clk);
    check_settle("disabled");
endtask

task automatic stop_sequence_at(input int phase, input string label);
    int first_edge;
    bit uncertain;
    code = 8'd128;
    set_enable_at(phase, 1'b0, first_edge, uncertain);
    wait_drop(first_edge, label, 1'b1, uncertain);
    repeat (3) @(negedge clk);
    check_settle({label, ", later"});
endtask

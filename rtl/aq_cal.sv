// Start-up offset calibration and code routing for the Ashquad DAC.

module aq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] code,
    input  logic       comp_out,
    output logic [7:0] cp,
    output logic [7:0] cn,
    output logic [5:0] trim,
    output logic       trim_half,
    output logic       qfg_short,
    output logic       cal_load,
    output logic       cal_swap,
    output logic       comp_az,
    output logic       comp_clk,
    output logic       ready
);

    // PHASES
    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        SEARCH  = 3'd2,
        RELEASE = 3'd3,
        RUN     = 3'd4
    } phase_t;

    localparam logic [7:0] MIDSCALE     = 8'b1000_0000;
    localparam logic [5:0] TRIM_START   = 6'b10_0000;
    // The settle phase covers the bias node VB, which reaches its level through
    // the batteries' 12 pF with a time constant near 1.3 us at ss_cold.
    localparam logic [7:0] SETTLE_LAST  = 8'd255;
    localparam logic [7:0] SEARCH_LAST  = 8'd47;
    localparam logic [7:0] RELEASE_LAST = 8'd15;

    // Search step timing, in cycles from the start of each bit
    localparam logic [7:0] AUTOZERO_END = 8'd24;  // comp_az for ticks 0 to 23
    localparam logic [7:0] SWAP_START   = 8'd25;  // one idle tick between comp_az and cal_swap
    localparam logic [7:0] SWAP_END     = 8'd46;  // cal_swap for ticks 25 to 45
    localparam logic [7:0] LATCH_START  = 8'd41;  // 16 ticks of crossed settling first
    localparam logic [7:0] LATCH_END    = 8'd45;  // comp_clk for ticks 41 to 44
    localparam logic [7:0] DECIDE       = 8'd46;
    localparam logic [7:0] SHORT_OPEN   = 8'd8;   // qfg_short opens halfway through release

    phase_t     phase, phase_next;
    logic [7:0] tick, tick_next;
    logic [2:0] bit_index, bit_index_next;
    logic       comp_meta, comp_sync;
    logic       enable_meta, enable_sync;

    // NEXT STATE
    // Driven by the synchronised enable only, never by the port.
    always_comb begin
        phase_next     = phase;
        tick_next      = tick + 8'd1;
        bit_index_next = bit_index;

        if (!enable_sync) begin
            phase_next     = IDLE;
            tick_next      = 8'd0;
            bit_index_next = 3'd5;
        end else begin
            case (phase)
                IDLE: begin
                    phase_next     = SETTLE;
                    tick_next      = 8'd0;
                    bit_index_next = 3'd5;
                end
                SETTLE: begin
                    if (tick == SETTLE_LAST) begin
                        phase_next = SEARCH;
                        tick_next  = 8'd0;
                    end
                end
                SEARCH: begin
                    if (tick == SEARCH_LAST) begin
                        tick_next = 8'd0;
                        if (bit_index == 3'd0)
                            phase_next = RELEASE;
                        else
                            bit_index_next = bit_index - 3'd1;
                    end
                end
                RELEASE: begin
                    if (tick == RELEASE_LAST) begin
                        phase_next = RUN;
                        tick_next  = 8'd0;
                    end
                end
                RUN: begin
                    tick_next = 8'd0;
                end
                default: begin
                    phase_next = IDLE;
                    tick_next  = 8'd0;
                end
            endcase
        end
    end

    // RESET SYNCHRONISER
    // rst_n clears every register at once but is released on the clock, two
    // registers later, so a release at any time keeps the registers' recovery.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // STATE REGISTERS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= IDLE;
            tick      <= 8'd0;
            bit_index <= 3'd5;
        end else begin
            phase     <= phase_next;
            tick      <= tick_next;
            bit_index <= bit_index_next;
        end
    end

    // ENABLE SYNCHRONISER
    // enable may change at any phase of clk, so it reaches only enable_meta and the
    // state machine sees enable_sync, two registers later: a rise or a fall at the
    // port takes effect two cycles after the first edge that samples it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // Comparator synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp_out;
            comp_sync <= comp_meta;
        end
    end

    // TRIM REGISTER
    // The decision at tick 46 uses comp_out as sampled at tick 44, three
    // cycles after comp_clk rose and while it is still high.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim <= TRIM_START;
        end else if (phase_next == IDLE || phase_next == SETTLE) begin
            trim <= TRIM_START;
        end else if (phase_next == SEARCH && tick_next == 8'd0) begin
            trim[bit_index_next] <= 1'b1;
        end else if (phase_next == SEARCH && tick_next == DECIDE) begin
            trim[bit_index] <= ~comp_sync;
        end
    end

    // OUTPUT REGISTERS
    // Every control is decoded from the next state and registered, so the
    // analog switches and the latch clock never see decoding glitches.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cp        <= MIDSCALE;
            cn        <= MIDSCALE;
            trim_half <= 1'b1;
            qfg_short <= 1'b1;
            cal_load  <= 1'b1;
            cal_swap  <= 1'b0;
            comp_az   <= 1'b1;
            comp_clk  <= 1'b0;
            ready     <= 1'b0;
        end else begin
            case (phase_next)
                SEARCH: begin
                    cp        <= MIDSCALE;
                    cn        <= MIDSCALE;
                    trim_half <= 1'b1;
                    qfg_short <= 1'b1;
                    cal_load  <= 1'b1;
                    cal_swap  <= (tick_next >= SWAP_START) && (tick_next < SWAP_END);
                    comp_az   <= (tick_next < AUTOZERO_END);
                    comp_clk  <= (tick_next >= LATCH_START) && (tick_next < LATCH_END);
                    ready     <= 1'b0;
                end
                RELEASE: begin
                    cp        <= MIDSCALE;
                    cn        <= MIDSCALE;
                    trim_half <= 1'b0;
                    qfg_short <= (tick_next < SHORT_OPEN);
                    cal_load  <= 1'b1;
                    cal_swap  <= 1'b0;
                    comp_az   <= 1'b0;
                    comp_clk  <= 1'b0;
                    ready     <= 1'b0;
                end
                RUN: begin
                    cp        <= code;
                    cn        <= ~code;
                    trim_half <= 1'b0;
                    qfg_short <= 1'b0;
                    cal_load  <= 1'b0;
                    cal_swap  <= 1'b0;
                    comp_az   <= 1'b0;
                    comp_clk  <= 1'b0;
                    ready     <= 1'b1;
                end
                default: begin
                    cp        <= MIDSCALE;
                    cn        <= MIDSCALE;
                    trim_half <= 1'b1;
                    qfg_short <= 1'b1;
                    cal_load  <= 1'b1;
                    cal_swap  <= 1'b0;
                    comp_az   <= 1'b1;
                    comp_clk  <= 1'b0;
                    ready     <= 1'b0;
                end
            endcase
        end
    end

endmodule

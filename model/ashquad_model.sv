// Real-number model of the Ashquad analog part, from the ladder codes to the pin currents and the comparator's decisions.

`timescale 1ns / 1fs

module ashquad_model (
    input  logic [7:0] cp, cn,
    input  logic [5:0] trim,
    input  logic       trim_half, qfg_short, cal_load, cal_swap, comp_az, comp_clk,
    output logic       comp_out,
    output real        outp, outn
);

    localparam real PI = 3.141592653589793;

    // PARAMETERS
    // Defaults are the model bench's figures at tt with the converter extracted (CI run of commit 3699ecf). Each can be set by a
    // plusarg of its own name at time zero and written by a testbench at any time.
    real vrefh_v        = 0.30994;     // ladder high reference
    real vrefl_v        = 0.06012;     // ladder low reference
    real ladder_pole_hz = 10.97e6;     // ladders' 20 kOhm against the converter's inputs, all their loss at 1 MHz
    real msb_leg_error  = 0.0;         // relative excess of the true ladder's MSB 2R leg
    real gm_s           = 201.4e-6;    // d(outp - outn) / d(inp - inn) at 1 MHz, small signal, gates coupled
    real gm_dc_s        = 201.7e-6;    // the same below the bootstrap's corner
    real gm_short_s     = -2.51e-6;    // the same with the QFG short closed, gates held at VB
    real cubic_per_v2   = -0.1192;     // converter's cubic term, in 1/V^2 of differential input
    real highpass_hz    = 0.705;       // batteries against the pseudo-resistors
    real bootstrap_hz   = 58.8e3;      // bootstrap node's Rb against its capacitor
    real offset_a       = 0.0;         // outp - outn with no trim current between the outputs
    real common_a       = 44.43e-6;    // each output's mean current at trim 100000, trim_half off
    real trim_unit_a    = 49.69e-9;    // one trim unit
    real trim_half_a    = 49.70e-9;    // the half step's unit, into outn
    real rcal_ohm       = 17.01e3;     // each calibration leg
    real rcal_leg_error = 0.0;         // relative excess of legp over legn
    real leg_cap_f      = 4.0e-12;     // each leg's capacitor
    real comp_offset_v  = 0.0;         // comparator input offset left after offset storage
    real comp_noise_v   = 54.8e-6;     // comparator input noise, rms, an estimate from .noise
    real comp_delay_ns  = 3.0;         // latch clock to comp_out
    real step_ns        = 1000.0 / 1024.0;  // update step, 1024 points in a 1 MHz period
    integer comp_seed   = 1;           // seed of the comparator noise

    initial begin
        void'($value$plusargs("vrefh_v=%g", vrefh_v));
        void'($value$plusargs("vrefl_v=%g", vrefl_v));
        void'($value$plusargs("ladder_pole_hz=%g", ladder_pole_hz));
        void'($value$plusargs("msb_leg_error=%g", msb_leg_error));
        void'($value$plusargs("gm_s=%g", gm_s));
        void'($value$plusargs("gm_dc_s=%g", gm_dc_s));
        void'($value$plusargs("gm_short_s=%g", gm_short_s));
        void'($value$plusargs("cubic_per_v2=%g", cubic_per_v2));
        void'($value$plusargs("highpass_hz=%g", highpass_hz));
        void'($value$plusargs("bootstrap_hz=%g", bootstrap_hz));
        void'($value$plusargs("offset_a=%g", offset_a));
        void'($value$plusargs("common_a=%g", common_a));
        void'($value$plusargs("trim_unit_a=%g", trim_unit_a));
        void'($value$plusargs("trim_half_a=%g", trim_half_a));
        void'($value$plusargs("rcal_ohm=%g", rcal_ohm));
        void'($value$plusargs("rcal_leg_error=%g", rcal_leg_error));
        void'($value$plusargs("leg_cap_f=%g", leg_cap_f));
        void'($value$plusargs("comp_offset_v=%g", comp_offset_v));
        void'($value$plusargs("comp_noise_v=%g", comp_noise_v));
        void'($value$plusargs("comp_delay_ns=%g", comp_delay_ns));
        void'($value$plusargs("step_ns=%g", step_ns));
        void'($value$plusargs("comp_seed=%d", comp_seed));
    end

    // STATE
    real last_ns = 0.0;
    real inp = 0.0, inn = 0.0;          // converter inputs, after the ladder pole
    real inp_target = 0.0, inn_target = 0.0;  // ladder outputs
    real stored_v = 0.0;                // differential input that the batteries hold
    real bootstrap_v = 0.0;             // part of the coupled input that the bootstrap node holds
    real legp = 0.0, legn = 0.0;
    real legp_target = 0.0, legn_target = 0.0;
    real outp_i = 0.0, outn_i = 0.0;    // converter and trim outputs
    real azero_v = 0.0;                 // comparator input stored at the end of autozero
    logic short_held = 1'b1;
    logic started = 1'b0;

    initial begin
        comp_out = 1'b0;
        outp = 0.0;
        outn = 0.0;
    end

    // R-2R LADDER
    // The MSB's 2R leg sits on the output node and the rest of the ladder is a 2R source
    // behind it, so a leg (1 + e) times too long weights the two as 1 + e to 1.
    function automatic real ladder(input logic [7:0] code, input real error);
        real span, msb, rest;
        span = vrefh_v - vrefl_v;
        msb  = code[7] ? vrefh_v : vrefl_v;
        rest = vrefl_v + span * code[6:0] / 128.0;
        return (msb + rest * (1.0 + error)) / (2.0 + error);
    endfunction

    // First-order approach of x towards target over dt seconds
    function automatic real settle(input real x, input real target, input real dt, input real tau);
        if (tau <= 0.0)
            return target;
        return target + (x - target) * $exp(-dt / tau);
    endfunction

    function automatic real tau_of(input real corner_hz);
        return 1.0 / (2.0 * PI * corner_hz);
    endfunction

    // CONVERTER
    // The batteries couple the input once the short opens, relative to the level they stored;
    // the pseudo-resistors let that level follow the input below highpass_hz. Gm steps from
    // gm_dc_s to gm_s across the bootstrap's corner, where its branch starts to load the sources.
    function automatic real differential_current(input real v, input real coupled, input real fast);
        real linear, x;
        linear = gm_short_s * v + (gm_dc_s - gm_short_s) * coupled + (gm_s - gm_dc_s) * fast;
        x = linear / gm_s;
        return gm_s * (x + cubic_per_v2 * x * x * x);
    endfunction

    // ADVANCE TO NOW
    // The states move over the interval since the last update with the inputs held then, which is
    // exact for inputs that change only at updates, and then take the inputs as they are now.
    task automatic advance();
        real dt, v, signal, trim_p, trim_n;
        dt = ($realtime - last_ns) * 1.0e-9;
        last_ns = $realtime;

        // ladders and the input pole
        if (!started) begin
            inp_target = ladder(cp, msb_leg_error);
            inn_target = ladder(cn, 0.0);
            inp = inp_target;
            inn = inn_target;
            started = 1'b1;
        end
        inp = settle(inp, inp_target, dt, tau_of(ladder_pole_hz));
        inn = settle(inn, inn_target, dt, tau_of(ladder_pole_hz));
        v = inp - inn;

        // QFG coupling
        if (!short_held) begin
            stored_v = settle(stored_v, v, dt, tau_of(highpass_hz));
            bootstrap_v = settle(bootstrap_v, v - stored_v, dt, tau_of(bootstrap_hz));
        end

        // legs
        legp = settle(legp, legp_target, dt, rcal_ohm * leg_cap_f);
        legn = settle(legn, legn_target, dt, rcal_ohm * leg_cap_f);

        // INPUTS NOW
        inp_target = ladder(cp, msb_leg_error);
        inn_target = ladder(cn, 0.0);
        short_held = qfg_short;
        if (short_held) begin
            stored_v = v;
            bootstrap_v = 0.0;
        end
        signal = differential_current(v, v - stored_v, v - stored_v - bootstrap_v) + offset_a;

        // trim: a set bit sends its units to outp_i, a clear one to outn_i
        trim_p = trim_unit_a * (trim - 31.5);
        trim_n = trim_unit_a * (31.5 - trim) + (trim_half ? trim_half_a : 0.0);
        outp_i = common_a + 0.5 * signal + trim_p;
        outn_i = common_a - 0.5 * signal + trim_n;

        // calibration load, straight or crossed onto the legs
        if (!cal_load) begin
            legp_target = 0.0;
            legn_target = 0.0;
        end else if (!cal_swap) begin
            legp_target = outp_i * rcal_ohm * (1.0 + rcal_leg_error);
            legn_target = outn_i * rcal_ohm;
        end else begin
            legp_target = outn_i * rcal_ohm * (1.0 + rcal_leg_error);
            legn_target = outp_i * rcal_ohm;
        end

        outp = cal_load ? 0.0 : outp_i;
        outn = cal_load ? 0.0 : outn_i;
    endtask

    // UPDATES
    // Ticks are placed at whole multiples of the step, so they do not drift from a sampling grid.
    initial begin : ticks
        real next_ns;
        #0 advance();
        next_ns = 0.0;
        forever begin
            next_ns = next_ns + step_ns;
            #(next_ns - $realtime);
            advance();
        end
    end

    always @(cp, cn, trim, trim_half, qfg_short, cal_load, cal_swap) begin
        advance();
    end

    // COMPARATOR
    // legn drives the positive input. Autozero stores the straight legs; the decision compares
    // the crossed legs with them, so the legs' own mismatch cancels and (outp_i - outn_i)(Rp + Rn)
    // remains. comp_out is high when outp_i carries more current, and holds until the next decision.
    always @(negedge comp_az) begin
        advance();
        azero_v = legn - legp;
    end

    always @(posedge comp_clk) begin
        real decision;
        advance();
        decision = (legn - legp) - azero_v + comp_offset_v
                   + comp_noise_v * $dist_normal(comp_seed, 0, 1000000) * 1.0e-6;
        comp_out <= #(comp_delay_ns) (decision > 0.0);
    end

endmodule

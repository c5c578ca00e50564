// Behavioural model of the rail monitor: trigger, hysteresis, ramp lag and supply current.
`include "disciplines.vams"
`include "constants.vams"

module rail_monitor(vrail, vss, trim2, trim1, trim0, rst_n);
    inout vrail, vss, trim2, trim1, trim0, rst_n;
    electrical vrail, vss, trim2, trim1, trim0, rst_n;
    electrical va, gate, vb, vc, rail_rate;

    // Every temperature term is value + tc * (T - 0 C); currents are ln-linear in T.

    // STAGE A
    parameter real drop_fixed = 0 from [0:inf);       // V, stack drop at code 000
    parameter real drop_fixed_tc = 0;                  // V/K
    parameter real drop_pin0 = 0 from [0:inf);         // V added by trim0's group
    parameter real drop_pin0_tc = 0;
    parameter real drop_pin1 = 0 from [0:inf);
    parameter real drop_pin1_tc = 0;
    parameter real drop_pin2 = 0 from [0:inf);
    parameter real drop_pin2_tc = 0;
    parameter real slope_fixed = 0.1 from (0:inf);     // V per e-fold of stack current, code 000
    parameter real slope_fixed_tc = 0;
    parameter real slope_pin0 = 0 from [0:inf);
    parameter real slope_pin0_tc = 0;
    parameter real slope_pin1 = 0 from [0:inf);
    parameter real slope_pin1_tc = 0;
    parameter real slope_pin2 = 0 from [0:inf);
    parameter real slope_pin2_tc = 0;
    parameter real leak_a = 1e-12 from (0:inf);        // A, MP1 at va = V_B
    parameter real leak_a_tc = 0;                      // 1/K
    parameter real dibl_a = 0 from [0:inf);            // 1/V, MP1's current against its V_DS
    parameter real cap_a = 0;                          // F, va to vss at code 000, may be below zero down to -cap_a_rail
    parameter real cap_a_tc = 0;
    parameter real cap_a_pin0 = 0;                      // F added by trim0's group
    parameter real cap_a_pin0_tc = 0;
    parameter real cap_a_pin1 = 0;
    parameter real cap_a_pin1_tc = 0;
    parameter real cap_a_pin2 = 0;
    parameter real cap_a_pin2_tc = 0;
    parameter real cap_a_rail = 0 from [0:inf);        // F, va to vrail
    parameter real cap_rise = 0 from [0:inf);          // F, rising MIM as copied into va
    parameter real limit_rise = 0.4 from (0:inf);      // rising limiter's fingers over MP1's
    parameter real cap_fall = 0 from [0:inf);          // F, falling MIM as copied out of va
    parameter real limit_fall = 2 from (0:inf);        // falling limiter's fingers over MP1's

    // STAGE B
    parameter real threshold_b = 0.5;                  // V, va at B's rising trip, vrail = rail_ref
    parameter real threshold_b_tc = 0;
    parameter real threshold_b_rail = 0;               // dV_B / dvrail
    parameter real threshold_b_rail_tc = 0;
    parameter real threshold_b_rail2 = 0;              // 1/V, curvature of V_B against the rail
    parameter real threshold_b_rail2_tc = 0;
    parameter real rail_ref = 0.85;
    parameter real swing_b = 0.08 from (0:inf);        // V of va per e-fold of MN2 and MN3's current
    parameter real swing_b_tc = 0;
    parameter real hysteresis_ratio = 2 from [1:inf);  // pull-down strength with MH joined
    parameter real hysteresis_ratio_tc = 0;
    parameter real mirror_current = 1e-10 from (0:inf);// A, K I_L onto vb
    parameter real mirror_current_tc = 0;
    parameter real mirror_ratio = 5 from (0:inf);      // K
    parameter real mirror_vsg = 0.2;                   // V, MPr's V_SG at I_L
    parameter real mirror_n = 1.4 from (0:inf);
    parameter real cap_gate = 0;                       // F, mirror gate to vss at code 000
    parameter real cap_gate_tc = 0;
    parameter real cap_gate_pin0 = 0;                   // F added by trim0's group
    parameter real cap_gate_pin0_tc = 0;
    parameter real cap_gate_pin1 = 0;
    parameter real cap_gate_pin1_tc = 0;
    parameter real cap_gate_pin2 = 0;
    parameter real cap_gate_pin2_tc = 0;
    parameter real cap_b = 1e-14;                      // F, vb at code 000
    parameter real cap_b_tc = 0;
    parameter real cap_b_pin0 = 0;                      // F added by trim0's group
    parameter real cap_b_pin0_tc = 0;
    parameter real cap_b_pin1 = 0;
    parameter real cap_b_pin1_tc = 0;
    parameter real cap_b_pin2 = 0;
    parameter real cap_b_pin2_tc = 0;
    parameter real switch_level = 0.5;                 // share of the rail at which MH joins
    parameter real switch_width = 0.05 from (0:inf);

    // STAGE C AND BUFFER
    parameter real threshold_c = 0.33;                 // V, vrail - vb at which vc is half the rail
    parameter real threshold_c_tc = 0;
    parameter real stage_c_n = 1.4 from (0:inf);
    parameter real current_c = 1e-11 from (0:inf);     // A, MP5
    parameter real current_c_tc = 0;
    parameter real cap_c = 1e-14 from (0:inf);         // F, vc
    parameter real buffer_width = 0.02 from (0:inf);
    parameter real buffer_resistance = 1e6 from (0:inf);

    real temp_rise, thermal, rail, bit0, bit1, bit2;
    real drop, slope, cap_stack, current_a, rate, inject, drag, threshold, swing, ratio;
    real current_mirror, current_l, held, cap_mirror, current_c_now, cap_node, lift, switch_on;
    real stack, leaker, pull_up, pull_down, up_c, down_c, target;

    // (1 - exp(-x)) for a forward junction, linear through zero when reversed
    analog function real forward;
        input x;
        real x;
        begin
            if (x >= 0)
                forward = 1 - exp(-x);
            else
                forward = x;
        end
    endfunction

    // exp(x) up to a few e-folds, then level at exp(10), as a device leaves weak inversion
    analog function real bounded;
        input x;
        real x;
        begin
            bounded = exp(min(x, 40)) / (1 + exp(min(x, 40) - 10));
        end
    endfunction

    analog begin
        temp_rise = $temperature - 273.15;
        thermal = $vt;
        rail = V(vrail, vss);

        // TRIM CODE
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * rail) / 0.05));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * rail) / 0.05));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * rail) / 0.05));

        // STAGE A: T = drop(code) + V_B
        drop = drop_fixed + drop_fixed_tc * temp_rise
             + bit0 * (drop_pin0 + drop_pin0_tc * temp_rise)
             + bit1 * (drop_pin1 + drop_pin1_tc * temp_rise)
             + bit2 * (drop_pin2 + drop_pin2_tc * temp_rise);
        slope = slope_fixed + slope_fixed_tc * temp_rise
              + bit0 * (slope_pin0 + slope_pin0_tc * temp_rise)
              + bit1 * (slope_pin1 + slope_pin1_tc * temp_rise)
              + bit2 * (slope_pin2 + slope_pin2_tc * temp_rise);
        // va keeps 1 fF in all, as the fits' own integration does
        cap_stack = max(cap_a + cap_a_tc * temp_rise + bit0 * (cap_a_pin0 + cap_a_pin0_tc * temp_rise)
                        + bit1 * (cap_a_pin1 + cap_a_pin1_tc * temp_rise) + bit2 * (cap_a_pin2 + cap_a_pin2_tc * temp_rise),
                        1e-15 - cap_a_rail);
        threshold = threshold_b + threshold_b_tc * temp_rise
                  + (threshold_b_rail + threshold_b_rail_tc * temp_rise) * (rail - rail_ref)
                  + (threshold_b_rail2 + threshold_b_rail2_tc * temp_rise) * (rail - rail_ref) * (rail - rail_ref);
        current_a = leak_a * exp(leak_a_tc * temp_rise);

        stack = current_a * bounded((V(vrail, va) - drop) / slope) * forward(V(vrail, va) / thermal);
        leaker = current_a * bounded(dibl_a * (V(va, vss) - threshold)) * forward(V(va, vss) / thermal);
        I(vrail, va) <+ stack + cap_a_rail * ddt(V(vrail, va));
        I(va, vss) <+ leaker + cap_stack * ddt(V(va, vss));

        // RAMP COMPENSATION
        // The rail's slope is taken on its own node in V/ms, because ddt may only be contributed
        // linearly. Each mirror passes S times its MIM up to what its V_GS = 0 limiter leaks.
        I(rail_rate, vss) <+ V(rail_rate, vss) - ddt(1e-3 * V(vrail, vss));
        rate = 1e3 * V(rail_rate, vss);
        inject = limit_rise * current_a * tanh(cap_rise * max(rate, 0) / (limit_rise * current_a))
               * bounded(dibl_a * (V(vrail, va) - threshold)) * forward(V(vrail, va) / thermal);
        drag = limit_fall * current_a * tanh(cap_fall * max(-rate, 0) / (limit_fall * current_a))
             * bounded(dibl_a * (V(va, vss) - threshold)) * forward(V(va, vss) / thermal);
        I(vrail, va) <+ inject;
        I(va, vss) <+ drag;

        // STAGE B: mirrored leaker against MN2 over MN3, MH joined by vc
        current_mirror = mirror_current * exp(mirror_current_tc * temp_rise);
        swing = swing_b + swing_b_tc * temp_rise;
        ratio = hysteresis_ratio + hysteresis_ratio_tc * temp_rise;

        switch_on = 0.5 * (1 + tanh((V(vc, vss) - switch_level * rail) / switch_width));
        // Capacitance from the mirror's gate to vss draws more current through MPr on a rising rail,
        // and MPo copies it onto vb. Its value and vb's are fitted on ramps of B alone at codes 000 and 111.
        current_l = current_mirror / mirror_ratio;
        held = current_l * bounded((V(vrail, gate) - mirror_vsg) / (mirror_n * thermal)) * forward(V(vrail, gate) / thermal);
        cap_mirror = max(cap_gate + cap_gate_tc * temp_rise + bit0 * (cap_gate_pin0 + cap_gate_pin0_tc * temp_rise)
                         + bit1 * (cap_gate_pin1 + cap_gate_pin1_tc * temp_rise)
                         + bit2 * (cap_gate_pin2 + cap_gate_pin2_tc * temp_rise), 1e-15);
        I(vrail, gate) <+ held;
        I(gate, vss) <+ current_l * forward(V(gate, vss) / thermal) + cap_mirror * ddt(V(gate, vss));
        pull_up = mirror_ratio * held * forward(V(vrail, vb) / thermal);
        pull_down = current_mirror * bounded((V(va, vss) - threshold) / swing) * (1 + (ratio - 1) * switch_on)
                  * forward(V(vb, vss) / thermal);
        I(vrail, vb) <+ pull_up;
        cap_node = max(cap_b + cap_b_tc * temp_rise + bit0 * (cap_b_pin0 + cap_b_pin0_tc * temp_rise)
                       + bit1 * (cap_b_pin1 + cap_b_pin1_tc * temp_rise) + bit2 * (cap_b_pin2 + cap_b_pin2_tc * temp_rise), 1e-15);
        I(vb, vss) <+ pull_down + cap_node * ddt(V(vb, vss));

        // STAGE C: MP6 against MP5 and the finisher
        current_c_now = current_c * exp(current_c_tc * temp_rise);
        lift = V(vrail, vb) - (threshold_c + threshold_c_tc * temp_rise);
        up_c = current_c_now * bounded(lift / (stage_c_n * thermal)) * forward(V(vrail, vc) / thermal);
        down_c = current_c_now * bounded(-lift / (stage_c_n * thermal)) * forward(V(vc, vss) / thermal);
        I(vrail, vc) <+ up_c;
        I(vc, vss) <+ down_c + cap_c * ddt(V(vc, vss));

        // OUTPUT BUFFER
        target = 0.5 * rail * (1 + tanh((V(vc, vss) - 0.5 * rail) / buffer_width));
        I(rst_n, vss) <+ (V(rst_n, vss) - target) / buffer_resistance;
    end
endmodule

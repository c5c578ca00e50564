// Behavioural model of the rail monitor: trigger, hysteresis, ramp lag and supply current.
`include "disciplines.vams"
`include "constants.vams"

module rail_monitor(vrail, vss, trim2, trim1, trim0, rst_n);
    inout vrail, vss, trim2, trim1, trim0, rst_n;
    electrical vrail, vss, trim2, trim1, trim0, rst_n;
    electrical va, vb, vc, rail_rate;

    // Every temperature term is value + tc * (T - 0 C); currents are ln-linear in T.
    // A parameter named _000 to _111 holds its value at that trim code (trim2 trim1 trim0).

    // STAGE A
    parameter real drop_000 = 0.06 from [0:inf);      // V, stack drop at code 000
    parameter real drop_000_tc = 0;                    // V/K
    parameter real drop_001 = 0.11 from [0:inf);
    parameter real drop_001_tc = 0;
    parameter real drop_010 = 0.15 from [0:inf);
    parameter real drop_010_tc = 0;
    parameter real drop_011 = 0.2 from [0:inf);
    parameter real drop_011_tc = 0;
    parameter real drop_100 = 0.24 from [0:inf);
    parameter real drop_100_tc = 0;
    parameter real drop_101 = 0.29 from [0:inf);
    parameter real drop_101_tc = 0;
    parameter real drop_110 = 0.33 from [0:inf);
    parameter real drop_110_tc = 0;
    parameter real drop_111 = 0.38 from [0:inf);
    parameter real drop_111_tc = 0;
    parameter real slope_000 = 0.03 from (0:inf);     // V per e-fold of stack current at code 000
    parameter real slope_000_tc = 0;
    parameter real slope_001 = 0.06 from (0:inf);
    parameter real slope_001_tc = 0;
    parameter real slope_010 = 0.08 from (0:inf);
    parameter real slope_010_tc = 0;
    parameter real slope_011 = 0.11 from (0:inf);
    parameter real slope_011_tc = 0;
    parameter real slope_100 = 0.13 from (0:inf);
    parameter real slope_100_tc = 0;
    parameter real slope_101 = 0.16 from (0:inf);
    parameter real slope_101_tc = 0;
    parameter real slope_110 = 0.18 from (0:inf);
    parameter real slope_110_tc = 0;
    parameter real slope_111 = 0.21 from (0:inf);
    parameter real slope_111_tc = 0;
    parameter real leak_a = 1e-12 from (0:inf);        // A, MP1 at va = V_B
    parameter real leak_a_tc = 0;                      // 1/K
    parameter real dibl_a = 0 from [0:inf);            // 1/V, MP1's current against its V_DS
    parameter real dibl_a_tc = 0;
    parameter real cap_va = 1e-13 from (0:inf);        // F, va to vss: its own wiring, wells and gates
    parameter real cap_va_tc = 0;
    // F, the stack's well charge that va pays for each volt the rail rises, at each code, less what the
    // compensation puts back; it may be below zero
    parameter real cap_a_000 = 0;
    parameter real cap_a_000_tc = 0;
    parameter real cap_a_001 = 0;
    parameter real cap_a_001_tc = 0;
    parameter real cap_a_010 = 0;
    parameter real cap_a_010_tc = 0;
    parameter real cap_a_011 = 0;
    parameter real cap_a_011_tc = 0;
    parameter real cap_a_100 = 0;
    parameter real cap_a_100_tc = 0;
    parameter real cap_a_101 = 0;
    parameter real cap_a_101_tc = 0;
    parameter real cap_a_110 = 0;
    parameter real cap_a_110_tc = 0;
    parameter real cap_a_111 = 0;
    parameter real cap_a_111_tc = 0;
    parameter real cap_a_rail = 0 from [0:inf);        // F, va to vrail
    parameter real cap_ab = 0 from [0:inf);            // F, va to vb (MN2's and MH's gate to drain)
    parameter real cap_ac = 0 from [0:inf);            // F, va to vc
    parameter real cap_rise = 0 from [0:inf);          // F, rising MIM as copied into va
    parameter real limit_rise = 0.4 from (0:inf);      // rising limiter's fingers over MP1's
    parameter real cap_fall = 0 from [0:inf);          // F, falling MIM as copied out of va
    parameter real limit_fall = 2 from (0:inf);        // falling limiter's fingers over MP1's
    parameter real rate_time = 1e-6 from (0:inf);      // s, the rail's slope is smoothed over this

    // STAGE B
    parameter real threshold_b = 0.5;                  // V, va at B's rising trip, vrail = rail_ref
    parameter real threshold_b_tc = 0;
    parameter real threshold_b_rail = 0;               // dV_B / dvrail
    parameter real threshold_b_rail_tc = 0;
    parameter real threshold_b_rail2 = 0;              // 1/V, curvature of V_B against the rail
    parameter real threshold_b_rail2_tc = 0;
    parameter real threshold_b_vb = 0;                 // V_B's fall for each volt of vb above C's switching level
    parameter real threshold_b_vb_tc = 0;
    parameter real rail_ref = 0.85;
    // V, B's threshold at each code's trip less the parabola (the mirror starves at a low rail at sf)
    parameter real shift_b_000 = 0;
    parameter real shift_b_000_tc = 0;
    parameter real shift_b_001 = 0;
    parameter real shift_b_001_tc = 0;
    parameter real shift_b_010 = 0;
    parameter real shift_b_010_tc = 0;
    parameter real shift_b_011 = 0;
    parameter real shift_b_011_tc = 0;
    parameter real shift_b_100 = 0;
    parameter real shift_b_100_tc = 0;
    parameter real shift_b_101 = 0;
    parameter real shift_b_101_tc = 0;
    parameter real shift_b_110 = 0;
    parameter real shift_b_110_tc = 0;
    parameter real shift_b_111 = 0;
    parameter real shift_b_111_tc = 0;
    parameter real swing_b = 0.08 from (0:inf);        // V of va per e-fold of MN2 and MN3's current
    parameter real swing_b_tc = 0;
    parameter real hysteresis_ratio = 2 from [1:inf);  // pull-down strength with MH joined
    parameter real hysteresis_ratio_tc = 0;
    parameter real mirror_current = 1e-10 from (0:inf);// A, K I_L onto vb
    parameter real mirror_current_tc = 0;
    parameter real mirror_ratio = 5 from (0:inf);      // K
    parameter real mirror_vsg = 0.2;                   // V, MPr's V_SG at I_L
    parameter real mirror_n = 1.4 from (0:inf);
    // F, the mirror's extra current on a ramp as S times this, at each code (below zero while the
    // mirror's bias still settles from start-up, when it carries less than at DC)
    parameter real cap_mirror_000 = 0;
    parameter real cap_mirror_000_tc = 0;
    parameter real cap_mirror_001 = 0;
    parameter real cap_mirror_001_tc = 0;
    parameter real cap_mirror_010 = 0;
    parameter real cap_mirror_010_tc = 0;
    parameter real cap_mirror_011 = 0;
    parameter real cap_mirror_011_tc = 0;
    parameter real cap_mirror_100 = 0;
    parameter real cap_mirror_100_tc = 0;
    parameter real cap_mirror_101 = 0;
    parameter real cap_mirror_101_tc = 0;
    parameter real cap_mirror_110 = 0;
    parameter real cap_mirror_110_tc = 0;
    parameter real cap_mirror_111 = 0;
    parameter real cap_mirror_111_tc = 0;
    parameter real cap_b = 1e-14 from (0:inf);         // F, vb
    parameter real cap_b_tc = 0;
    parameter real switch_level = 0.5;                 // share of the rail at which MH joins
    parameter real switch_width = 0.05 from (0:inf);

    // STAGE C AND BUFFER
    parameter real threshold_c = 0.33;                 // V, vrail - vb at which vc is half the rail, vrail = rail_ref
    parameter real threshold_c_tc = 0;
    parameter real threshold_c_rail = 0;               // its change for each volt of rail
    parameter real threshold_c_rail_tc = 0;
    parameter real threshold_c_rail2 = 0;              // 1/V, its curvature against the rail
    parameter real threshold_c_rail2_tc = 0;
    parameter real stage_c_n = 1.4 from (0:inf);
    parameter real current_c = 1e-11 from (0:inf);     // A, MP5
    parameter real current_c_tc = 0;
    parameter real cap_c = 1e-14 from (0:inf);         // F, vc
    parameter real buffer_width = 0.02 from (0:inf);
    parameter real buffer_resistance = 1e6 from (0:inf);

    real temp_rise, thermal, rail, offset, bit0, bit1, bit2;
    real drop, slope, wells, current_a, dibl, rate, inject, drag, level_b, threshold, swing, ratio;
    real current_mirror, current_l, held, extra, ramp, level_c, current_c_now, lift, switch_on;
    real stack, leaker, pull_up, pull_down, up_c, down_c, target;

    // (1 - exp(-x)) for a forward junction; reversed it passes zero with the same slope and levels off
    // at -1, so a node thrown past its rail by a Newton step draws no more than a device conducts
    analog function real forward;
        input x;
        real x;
        begin
            if (x >= 0)
                forward = 1 - exp(-x);
            else
                forward = x / (1 - x);
        end
    endfunction

    // exp(x) up to a few e-folds, then level at about exp(6), as a device leaves weak inversion; a
    // higher level makes the trip's edges so steep that ngspice's step falls below its time's
    // resolution on a slow ramp
    analog function real bounded;
        input x;
        real x;
        begin
            bounded = exp(min(x, 40)) * (1 + exp(-6)) / (1 + exp(min(x, 40) - 6));
        end
    endfunction

    // the value of the trim code: each code's value weighted by the product of its pins' bits
    analog function real by_code;
        input b2, b1, b0, v000, v001, v010, v011, v100, v101, v110, v111;
        real b2, b1, b0, v000, v001, v010, v011, v100, v101, v110, v111;
        begin
            by_code = (1 - b2) * ((1 - b1) * ((1 - b0) * v000 + b0 * v001) + b1 * ((1 - b0) * v010 + b0 * v011))
                    + b2 * ((1 - b1) * ((1 - b0) * v100 + b0 * v101) + b1 * ((1 - b0) * v110 + b0 * v111));
        end
    endfunction

    analog begin
        temp_rise = $temperature - 273.15;
        thermal = $vt;
        rail = V(vrail, vss);
        offset = rail - rail_ref;

        // TRIM CODE
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * rail) / 0.05));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * rail) / 0.05));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * rail) / 0.05));

        // STAGE A: T = drop(code) + V_B
        drop = by_code(bit2, bit1, bit0,
                       drop_000 + drop_000_tc * temp_rise, drop_001 + drop_001_tc * temp_rise,
                       drop_010 + drop_010_tc * temp_rise, drop_011 + drop_011_tc * temp_rise,
                       drop_100 + drop_100_tc * temp_rise, drop_101 + drop_101_tc * temp_rise,
                       drop_110 + drop_110_tc * temp_rise, drop_111 + drop_111_tc * temp_rise);
        slope = by_code(bit2, bit1, bit0,
                        slope_000 + slope_000_tc * temp_rise, slope_001 + slope_001_tc * temp_rise,
                        slope_010 + slope_010_tc * temp_rise, slope_011 + slope_011_tc * temp_rise,
                        slope_100 + slope_100_tc * temp_rise, slope_101 + slope_101_tc * temp_rise,
                        slope_110 + slope_110_tc * temp_rise, slope_111 + slope_111_tc * temp_rise);
        wells = by_code(bit2, bit1, bit0,
                        cap_a_000 + cap_a_000_tc * temp_rise, cap_a_001 + cap_a_001_tc * temp_rise,
                        cap_a_010 + cap_a_010_tc * temp_rise, cap_a_011 + cap_a_011_tc * temp_rise,
                        cap_a_100 + cap_a_100_tc * temp_rise, cap_a_101 + cap_a_101_tc * temp_rise,
                        cap_a_110 + cap_a_110_tc * temp_rise, cap_a_111 + cap_a_111_tc * temp_rise);
        // B's threshold: a parabola in the rail, shifted at each code to its value at that code's trip
        level_b = threshold_b + threshold_b_tc * temp_rise;
        threshold = level_b + (threshold_b_rail + threshold_b_rail_tc * temp_rise) * offset
                  + (threshold_b_rail2 + threshold_b_rail2_tc * temp_rise) * offset * offset
                  + by_code(bit2, bit1, bit0,
                            shift_b_000 + shift_b_000_tc * temp_rise, shift_b_001 + shift_b_001_tc * temp_rise,
                            shift_b_010 + shift_b_010_tc * temp_rise, shift_b_011 + shift_b_011_tc * temp_rise,
                            shift_b_100 + shift_b_100_tc * temp_rise, shift_b_101 + shift_b_101_tc * temp_rise,
                            shift_b_110 + shift_b_110_tc * temp_rise, shift_b_111 + shift_b_111_tc * temp_rise);
        current_a = leak_a * exp(leak_a_tc * temp_rise);
        dibl = dibl_a + dibl_a_tc * temp_rise;

        stack = current_a * bounded((V(vrail, va) - drop) / slope) * forward(V(vrail, va) / thermal);
        // MP1 leaks current_a with va at level_b
        leaker = current_a * bounded(dibl * (V(va, vss) - level_b)) * forward(V(va, vss) / thermal);
        I(vrail, va) <+ stack + cap_a_rail * ddt(V(vrail, va));
        I(va, vss) <+ leaker + max(cap_va + cap_va_tc * temp_rise, 1e-15) * ddt(V(va, vss));
        // B's input devices couple va to vb and vc, so B's trip kicks va back
        I(va, vb) <+ cap_ab * ddt(V(va, vb));
        I(va, vc) <+ cap_ac * ddt(V(va, vc));

        // RAMP COMPENSATION
        // The rail's slope is taken on its own node in V/ms, because ddt may only be contributed
        // linearly, and smoothed over rate_time, so that a nanosecond step of the rail as the output
        // switches its load does not kick the terms that follow the slope. Each mirror passes S times
        // its MIM up to what its V_GS = 0 limiter leaks.
        I(rail_rate, vss) <+ V(rail_rate, vss) + rate_time * ddt(V(rail_rate, vss)) - ddt(1e-3 * V(vrail, vss));
        rate = 1e3 * V(rail_rate, vss);
        inject = limit_rise * current_a * tanh(cap_rise * max(rate, 0) / (limit_rise * current_a))
               * bounded(dibl * (V(vrail, va) - level_b)) * forward(V(vrail, va) / thermal);
        drag = limit_fall * current_a * tanh(cap_fall * max(-rate, 0) / (limit_fall * current_a))
             * bounded(dibl * (V(va, vss) - level_b)) * forward(V(va, vss) / thermal);
        I(vrail, va) <+ inject;
        I(va, vss) <+ drag;
        // The wells hang on the stack's nodes, which follow the rail once the stack conducts, so their
        // charge is the rail's slope times cap_a, paid by va while it lies between vss and the rail.
        I(va, vss) <+ wells * rate * forward(V(va, vss) / thermal) * forward(V(vrail, va) / thermal);

        // STAGE B: mirrored leaker against MN2 over MN3, MH joined by vc
        // C switches where vb is level_c below the rail
        level_c = threshold_c + threshold_c_tc * temp_rise + (threshold_c_rail + threshold_c_rail_tc * temp_rise) * offset
                + (threshold_c_rail2 + threshold_c_rail2_tc * temp_rise) * offset * offset;
        current_mirror = mirror_current * exp(mirror_current_tc * temp_rise);
        swing = swing_b + swing_b_tc * temp_rise;
        ratio = hysteresis_ratio + hysteresis_ratio_tc * temp_rise;

        switch_on = 0.5 * (1 + tanh((V(vc, vss) - switch_level * rail) / switch_width));
        // The mirror carries I_L once the rail passes MPr's V_SG, and on a ramp S times cap_mirror more
        // (exp of it below zero, so it never reverses); MPo copies it onto vb.
        current_l = current_mirror / mirror_ratio;
        held = current_l / (1 + exp(-(rail - mirror_vsg) / (mirror_n * thermal)));
        extra = rate / current_l * by_code(bit2, bit1, bit0,
                    cap_mirror_000 + cap_mirror_000_tc * temp_rise, cap_mirror_001 + cap_mirror_001_tc * temp_rise,
                    cap_mirror_010 + cap_mirror_010_tc * temp_rise, cap_mirror_011 + cap_mirror_011_tc * temp_rise,
                    cap_mirror_100 + cap_mirror_100_tc * temp_rise, cap_mirror_101 + cap_mirror_101_tc * temp_rise,
                    cap_mirror_110 + cap_mirror_110_tc * temp_rise, cap_mirror_111 + cap_mirror_111_tc * temp_rise);
        if (extra >= 0)
            ramp = 1 + extra;
        else
            ramp = exp(extra);
        pull_up = mirror_ratio * held * ramp * forward(V(vrail, vb) / thermal);
        // MN2's DIBL and MPo's output conductance lower V_B while vb stands above C's switching level,
        // so vb leaves the rail a few millivolts of va before the trip
        pull_down = current_mirror * bounded((V(va, vss) - threshold + (threshold_b_vb + threshold_b_vb_tc * temp_rise)
                                              * (V(vb, vss) - rail + level_c)) / swing)
                  * (1 + (ratio - 1) * switch_on) * forward(V(vb, vss) / thermal);
        I(vrail, vb) <+ pull_up;
        I(vb, vss) <+ pull_down + max(cap_b + cap_b_tc * temp_rise, 1e-15) * ddt(V(vb, vss));

        // STAGE C: MP6 against MP5 and the finisher
        current_c_now = current_c * exp(current_c_tc * temp_rise);
        lift = V(vrail, vb) - level_c;
        up_c = current_c_now * bounded(lift / (stage_c_n * thermal)) * forward(V(vrail, vc) / thermal);
        down_c = current_c_now * bounded(-lift / (stage_c_n * thermal)) * forward(V(vc, vss) / thermal);
        I(vrail, vc) <+ up_c;
        I(vc, vss) <+ down_c + cap_c * ddt(V(vc, vss));

        // OUTPUT BUFFER
        target = 0.5 * rail * (1 + tanh((V(vc, vss) - 0.5 * rail) / buffer_width));
        I(rst_n, vss) <+ (V(rst_n, vss) - target) / buffer_resistance;
    end
endmodule

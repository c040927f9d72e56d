// tetrail behavioural model, pin for pin with the transistor macro
`include "constants.vams"
`include "disciplines.vams"

module tetrail_va(on, pg, iref, vdd5, vcore, vsw, vss);
    inout on, pg, iref, vdd5, vcore, vsw, vss;
    electrical on, pg, iref, vdd5, vcore, vsw, vss;
    electrical gate, drain, good;

    // reference input and ramp mirror
    parameter real iref_nom = 1e-6 from (0:inf);
    parameter real v_ref = 1.2 from (0:inf);
    parameter real v_ref_slope = 0.05 from (0:inf);
    parameter real ramp_ratio = 3 from [0:inf);
    parameter real v_ramp_knee = 0.3 from (0:inf);

    // gate node
    parameter real c_ramp = 10e-12 from (0:inf);
    parameter real c_gs = 3e-12 from [0:inf);
    parameter real c_gd = 1e-12 from [0:inf);
    parameter real tau_off = 10e-9 from (0:inf);

    // header
    parameter real beta = 0.2 from (0:inf);
    parameter real vth0 = 0.8;
    parameter real gamma = 0.6 from [0:inf);
    parameter real phi = 0.8 from (0:inf);
    parameter real v_smooth = 0.05 from (0:inf);
    parameter real r_metal = 0.4 from (0:inf);
    parameter real r_discharge = 300 from (0:inf);
    parameter real g_leak = 1e-9 from [0:inf);

    // power-good and request logic
    parameter real pg_rise = 0.92 from (0:1);
    parameter real pg_hyst = 0.06 from [0:inf);
    parameter real v_pg_smooth = 2e-3 from (0:inf);
    parameter real tau_pg = 0.5e-6 from (0:inf);
    parameter real r_pg = 1e3 from (0:inf);
    parameter real v_core_seen = 1.0 from (0:inf);
    parameter real v_logic = 0.02 from (0:inf);

    real s_core, s_on, i_ref, i_ramp, headroom;
    real vsb, vth, forward, reverse;
    real threshold, target;

    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x > 40 * w)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    analog function real step;
        input x, w;
        real x, w;
        begin
            step = 0.5 * (1 + tanh(x / w));
        end
    endfunction

    analog begin
        // request, seen only while the core rail is up
        s_core = step(V(vcore, vss) - v_core_seen, v_logic);
        s_on = step(V(on, vss) - 0.5 * V(vcore, vss), v_logic) * s_core;

        // reference leg and ramp current
        i_ref = iref_nom * softplus(V(vdd5, iref) - v_ref, v_ref_slope) / (v_ref_slope * ln(2));
        I(vdd5, iref) <+ i_ref;
        headroom = tanh(V(vdd5, gate) / v_ramp_knee);
        i_ramp = ramp_ratio * i_ref * headroom;
        I(vdd5, gate) <+ s_on * i_ramp;

        // gate charge and pull-down
        I(gate, vss) <+ c_ramp * ddt(V(gate, vss));
        I(gate, vsw) <+ c_gs * ddt(V(gate, vsw));
        I(gate, drain) <+ c_gd * ddt(V(gate, drain));
        I(gate, vss) <+ (1 - s_on) * V(gate, vss) * (c_ramp + c_gs + c_gd) / tau_off;

        // header, square law to linear, with body effect
        vsb = softplus(V(vsw, vss), 0.01);
        vth = vth0 + gamma * (sqrt(phi + vsb) - sqrt(phi));
        forward = softplus(V(gate, vsw) - vth, v_smooth);
        reverse = softplus(V(gate, drain) - vth, v_smooth);
        I(drain, vsw) <+ 0.5 * beta * (forward * forward - reverse * reverse);
        I(vcore, drain) <+ V(vcore, drain) / r_metal;

        // rail discharge while off, and junction leakage
        I(vsw, vss) <+ (1 - s_on) * V(vsw, vss) / r_discharge + g_leak * V(vsw, vss);

        // power-good latch, threshold lowered by the hysteresis once good
        threshold = pg_rise * V(vcore, vss) - pg_hyst * V(good, vss);
        target = step(V(vsw, vss) - threshold, v_pg_smooth) * s_core;
        I(good, vss) <+ V(good, vss) - target;
        I(good, vss) <+ tau_pg * ddt(V(good, vss));
        I(pg, vss) <+ (V(pg, vss) - V(vcore, vss) * V(good, vss)) / r_pg;
    end
endmodule

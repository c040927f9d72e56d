// tetrail behavioural model, pin for pin with the transistor macro
`include "constants.vams"
`include "disciplines.vams"

module tetrail_va(on, pg, iref, vdd5, vcore, vsw, vss, oc, slew0, slew1, qod);
    inout on, pg, iref, vdd5, vcore, vsw, vss, oc, slew0, slew1, qod;
    electrical on, pg, iref, vdd5, vcore, vsw, vss, oc, slew0, slew1, qod;
    electrical gate, drain, good, bias, trip;

    // reference input and ramp mirror, one ratio for each slew setting
    parameter real iref_nom = 1e-6 from (0:inf);
    parameter real v_ref = 1.2 from (0:inf);
    parameter real v_ref_slope = 0.05 from (0:inf);
    parameter real ramp_ratio_00 = 3 from [0:inf);
    parameter real ramp_ratio_01 = 6 from [0:inf);
    parameter real ramp_ratio_10 = 2 from [0:inf);
    parameter real ramp_ratio_11 = 1.6 from [0:inf);
    parameter real v_ramp_knee = 0.3 from (0:inf);
    parameter real tau_bias = 4e-6 from (0:inf);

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
    parameter real r_discharge = 220 from (0:inf);
    parameter real g_leak = 1e-9 from [0:inf);

    // overcurrent trip
    parameter real i_trip = 55e-3 from (0:inf);
    parameter real trip_width = 0.02 from (0:inf);
    parameter real tau_trip = 0.2e-6 from (0:inf);

    // power-good and logic pins
    parameter real pg_rise = 0.92 from (0:1);
    parameter real pg_hyst = 0.06 from [0:inf);
    parameter real v_pg_smooth = 2e-3 from (0:inf);
    parameter real tau_pg = 0.5e-6 from (0:inf);
    parameter real r_pg = 1e3 from (0:inf);
    parameter real v_core_seen = 1.0 from (0:inf);
    parameter real v_logic = 0.02 from (0:inf);

    real s_core, s_on, s_slew0, s_slew1, s_qod, s_bias, s_trip;
    real i_ref, ramp_ratio, i_ramp, headroom, drive;
    real vsb, vth, forward, reverse, i_header;
    real clear, trip_set, trip_hold, trip_target;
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
        // logic inputs at half of VCORE, on seen only while the core rail is up
        s_core = step(V(vcore, vss) - v_core_seen, v_logic);
        s_on = step(V(on, vss) - 0.5 * V(vcore, vss), v_logic) * s_core;
        s_slew0 = step(V(slew0, vss) - 0.5 * V(vcore, vss), v_logic);
        s_slew1 = step(V(slew1, vss) - 0.5 * V(vcore, vss), v_logic);
        // The level shifter holds qod high while the core rail is missing.
        s_qod = 1 - s_core * step(0.5 * V(vcore, vss) - V(qod, vss), v_logic);

        // bias start after on rises, a lag that also clears the trip
        I(bias, vss) <+ V(bias, vss) - s_on;
        I(bias, vss) <+ tau_bias * ddt(V(bias, vss));
        s_bias = step(V(bias, vss) - 0.5, 0.05);

        // trip state
        // The trip acts on the gate only well above the latch's own threshold,
        // so that a partly set latch cannot settle as a current limit.
        trip_hold = step(V(trip, vss) - 0.5, 0.05);
        s_trip = step(V(trip, vss) - 0.8, 0.02);

        // reference leg and ramp current
        i_ref = iref_nom * softplus(V(vdd5, iref) - v_ref, v_ref_slope) / (v_ref_slope * ln(2));
        I(vdd5, iref) <+ i_ref;
        ramp_ratio = (1 - s_slew1) * (1 - s_slew0) * ramp_ratio_00
                   + (1 - s_slew1) * s_slew0 * ramp_ratio_01
                   + s_slew1 * (1 - s_slew0) * ramp_ratio_10
                   + s_slew1 * s_slew0 * ramp_ratio_11;
        headroom = tanh(V(vdd5, gate) / v_ramp_knee);
        i_ramp = ramp_ratio * i_ref * headroom;
        drive = s_on * s_bias * (1 - s_trip);
        I(vdd5, gate) <+ drive * i_ramp;

        // gate charge and pull-down
        I(gate, vss) <+ c_ramp * ddt(V(gate, vss));
        I(gate, vsw) <+ c_gs * ddt(V(gate, vsw));
        I(gate, drain) <+ c_gd * ddt(V(gate, drain));
        I(gate, vss) <+ (1 - s_on * (1 - s_trip)) * V(gate, vss) * (c_ramp + c_gs + c_gd) / tau_off;

        // header, square law to linear, with body effect
        vsb = softplus(V(vsw, vss), 0.01);
        vth = vth0 + gamma * (sqrt(phi + vsb) - sqrt(phi));
        forward = softplus(V(gate, vsw) - vth, v_smooth);
        reverse = softplus(V(gate, drain) - vth, v_smooth);
        i_header = 0.5 * beta * (forward * forward - reverse * reverse);
        I(drain, vsw) <+ i_header;
        I(vcore, drain) <+ V(vcore, drain) / r_metal;

        // trip latch, set above i_trip and held by its own feedback
        // It holds through the off state and is cleared from the start of an
        // on period until the bias is up, as in oc_sense.
        clear = s_on * (1 - s_bias);
        trip_set = step(i_header / i_trip - 1, trip_width);
        trip_target = (1 - clear) * (trip_set + trip_hold - trip_set * trip_hold);
        I(trip, vss) <+ V(trip, vss) - trip_target;
        I(trip, vss) <+ tau_trip * ddt(V(trip, vss));
        I(oc, vss) <+ (V(oc, vss) - V(vcore, vss) * trip_hold) / r_pg;

        // rail discharge while off with qod high, and junction leakage
        I(vsw, vss) <+ (1 - s_on) * s_qod * V(vsw, vss) / r_discharge + g_leak * V(vsw, vss);

        // power-good latch, threshold lowered by the hysteresis once good,
        // and read as not good while the bias is off
        threshold = pg_rise * V(vcore, vss) - pg_hyst * V(good, vss);
        target = step(V(vsw, vss) - threshold, v_pg_smooth) * s_core * s_bias;
        I(good, vss) <+ V(good, vss) - target;
        I(good, vss) <+ tau_pg * ddt(V(good, vss));
        I(pg, vss) <+ (V(pg, vss) - V(vcore, vss) * V(good, vss)) / r_pg;
    end
endmodule

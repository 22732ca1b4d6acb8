`include "constants.vams"
`include "disciplines.vams"

module juniper_rx_model(in, out_p, out_n, t0, t1, t2, dcoc_en, pd, vdd, vss);
    inout in, out_p, out_n, t0, t1, t2, dcoc_en, pd, vdd, vss;
    electrical in, out_p, out_n, t0, t1, t2, dcoc_en, pd, vdd, vss;
    electrical tia, tia_rate, ctle_zero, ctle, ctle_rate, follower, follower_rate, amp, gate, wake_timer, down;

    // Defaults are the model bench's fit at tt on the extracted core
    // (signoff sim signoff/juniper_rx.toml model --corner tt).

    // TIA LOW-FREQUENCY TRANSIMPEDANCE AT EACH TRIM CODE (Ohm)
    parameter real rt0 = 1204.99 from (0:inf);
    parameter real rt1 = 1261.7 from (0:inf);
    parameter real rt2 = 1328.84 from (0:inf);
    parameter real rt3 = 1395.95 from (0:inf);
    parameter real rt4 = 1476.73 from (0:inf);
    parameter real rt5 = 1561.91 from (0:inf);
    parameter real rt6 = 1663.3 from (0:inf);
    parameter real rt7 = 1771.29 from (0:inf);

    // TIA POLE PAIR AT EACH CODE, photodiode and bond wire included (Hz)
    parameter real f0_0 = 1.31032e+09 from (0:inf);
    parameter real f0_1 = 1.33195e+09 from (0:inf);
    parameter real f0_2 = 1.3199e+09 from (0:inf);
    parameter real f0_3 = 1.33664e+09 from (0:inf);
    parameter real f0_4 = 1.28672e+09 from (0:inf);
    parameter real f0_5 = 1.3135e+09 from (0:inf);
    parameter real f0_6 = 1.30159e+09 from (0:inf);
    parameter real f0_7 = 1.33358e+09 from (0:inf);
    parameter real q_0 = 0.760997 from (0:inf);
    parameter real q_1 = 0.723003 from (0:inf);
    parameter real q_2 = 0.708315 from (0:inf);
    parameter real q_3 = 0.674864 from (0:inf);
    parameter real q_4 = 0.688523 from (0:inf);
    parameter real q_5 = 0.642893 from (0:inf);
    parameter real q_6 = 0.62184 from (0:inf);
    parameter real q_7 = 0.574079 from (0:inf);

    // CTLE AND FOLLOWER
    parameter real ctle_gain = 0.863478 from (0:inf);
    parameter real ctle_fz = 2.5841e+08 from (0:inf);   // boost zero and its pole
    parameter real ctle_fp = 2.92913e+08 from (0:inf);
    parameter real ctle_f2 = 1.63853e+09 from (0:inf);   // pole pair of the TIS stage
    parameter real ctle_q2 = 1.10358 from (0:inf);
    parameter real buf_gain = 0.805281 from (0:inf);
    parameter real buf_f0 = 4.87791e+09 from (0:inf);   // input RC and follower, as a pole pair
    parameter real buf_q = 0.437458 from (0:inf);

    // OPERATING POINT AT THE REFERENCE PHOTOCURRENT, LOOP SETTLED
    parameter real i_ref = 2e-05 from (0:inf);
    parameter real vin0 = 0.567306;
    parameter real vout_p0 = 0.270569;
    parameter real vout_n0 = 0.270372;
    parameter real vdd_ref = 1.2 from (0:inf);

    // OFFSET LOOP: OP-AMP INTEGRATOR, LOW-PASS AND SINK
    parameter real int_fu = 324393 from (0:inf);
    parameter real int_a0 = 1191.04 from (0:inf);
    parameter real lpf_fp = 1.14123e+06 from (0:inf);
    parameter real gm_sink = 0.000397972 from (0:inf);

    // POWER-DOWN: the loop runs closed for wake_time after pd falls, whatever dcoc_en says (s);
    // the pd bench's wake_us at tt on the schematic
    parameter real wake_time = 34.9e-6 from (0:inf);

    // SUPPLY TO EACH OUTPUT (V/V)
    parameter real psr_p = 0.370131;
    parameter real psr_n = 0.373793;

    // PINS
    parameter real r_in = 1.0 from (0:inf);
    parameter real r_out = 1.0 from (0:inf);
    parameter real v_edge = 0.03 from (0:inf);   // width of the logic threshold

    localparam real t_switch = 10e-9;   // time constant of the power-down switches
    localparam real timer_span = 1000;   // the timer settles at 1 - timer_span

    real half, b0, b1, b2, en, off, on, wake, hold, rt, f0, q, w0, wn, wz, wp, w2, wf, wu, wl;
    real i_photo, i_sink, v_diff, v_supply, v_off;

    analog begin
        // trim and enable pins, smooth about half the supply
        half = V(vdd, vss) / 2;
        b0 = 0.5 * (1 + tanh((V(t0, vss) - half) / v_edge));
        b1 = 0.5 * (1 + tanh((V(t1, vss) - half) / v_edge));
        b2 = 0.5 * (1 + tanh((V(t2, vss) - half) / v_edge));
        en = 0.5 * (1 + tanh((V(dcoc_en, vss) - half) / v_edge));
        // power-down follows its pin through t_switch, as the header's gate ramps; a pin pulse
        // of a few ns otherwise switched the whole model at once and stalled the time step
        I(down) <+ t_switch * ddt(V(down)) + V(down) - 0.5 * (1 + tanh((V(pd, vss) - half) / v_edge));
        off = min(max(V(down), 0), 1);
        on = 1 - off;

        // code tables weighted by the bits, exact at every whole code
        rt = (1 - b2) * ((1 - b1) * ((1 - b0) * rt0 + b0 * rt1) + b1 * ((1 - b0) * rt2 + b0 * rt3))
           + b2 * ((1 - b1) * ((1 - b0) * rt4 + b0 * rt5) + b1 * ((1 - b0) * rt6 + b0 * rt7));
        f0 = (1 - b2) * ((1 - b1) * ((1 - b0) * f0_0 + b0 * f0_1) + b1 * ((1 - b0) * f0_2 + b0 * f0_3))
           + b2 * ((1 - b1) * ((1 - b0) * f0_4 + b0 * f0_5) + b1 * ((1 - b0) * f0_6 + b0 * f0_7));
        q = (1 - b2) * ((1 - b1) * ((1 - b0) * q_0 + b0 * q_1) + b1 * ((1 - b0) * q_2 + b0 * q_3))
          + b2 * ((1 - b1) * ((1 - b0) * q_4 + b0 * q_5) + b1 * ((1 - b0) * q_6 + b0 * q_7));

        w0 = 2 * `M_PI * f0;
        wn = 2 * `M_PI * 1e9;
        wz = 2 * `M_PI * ctle_fz;
        wp = 2 * `M_PI * ctle_fp;
        w2 = 2 * `M_PI * ctle_f2;
        wf = 2 * `M_PI * buf_f0;
        wu = 2 * `M_PI * int_fu;
        wl = 2 * `M_PI * lpf_fp;

        // input pin held at vin0; the sink takes its share at the TIA input
        I(in, vss) <+ (V(in, vss) - vin0) / r_in;
        i_photo = (V(in, vss) - vin0) / r_in;
        i_sink = gm_sink * V(gate);

        // TIA: rt / (1 + s/(q w0) + s^2/w0^2), tia_rate = (d tia/dt) / w0
        // The charge terms are scaled by a fixed wn: with w0 under them, every pin edge moved
        // the charge and the time step collapsed.
        I(tia) <+ ddt(V(tia)) / wn - w0 / wn * V(tia_rate);
        I(tia_rate) <+ ddt(V(tia_rate)) / wn + w0 / wn * (V(tia_rate) / q + V(tia) - rt * (i_photo - i_ref - i_sink));

        // CTLE: ctle_gain (1 + s/wz) / ((1 + s/wp) (1 + s/(ctle_q2 w2) + s^2/w2^2))
        I(ctle_zero) <+ ddt(V(ctle_zero)) / wp + V(ctle_zero) - ctle_gain * (V(tia) + w0 * V(tia_rate) / wz);
        I(ctle) <+ ddt(V(ctle)) / w2 - V(ctle_rate);
        I(ctle_rate) <+ ddt(V(ctle_rate)) / w2 + V(ctle_rate) / ctle_q2 + V(ctle) - V(ctle_zero);

        // follower: buf_gain / (1 + s/(buf_q wf) + s^2/wf^2)
        I(follower) <+ ddt(V(follower)) / wf - V(follower_rate);
        I(follower_rate) <+ ddt(V(follower_rate)) / wf + V(follower_rate) / buf_q + V(follower) - buf_gain * V(ctle);

        // outputs: the main half falls with light, the dummy half holds its level; in power-down
        // a switch pulls both to vss
        v_supply = V(vdd, vss) - vdd_ref;
        I(out_n, vss) <+ (V(out_n, vss) - on * (vout_n0 - V(follower) + psr_n * v_supply)) / r_out;
        I(out_p, vss) <+ (V(out_p, vss) - on * (vout_p0 + psr_p * v_supply)) / r_out;

        // wake timer: held at 1 in power-down, then down through 0 at wake_time
        // A ramp clamped at 0 leaves the operating point without a slope to solve on, so the
        // ramp runs on and levels out far below 0 instead; it is 0.05 % slow at 0.
        I(wake_timer) <+ wake_time * ddt(V(wake_timer)) + on * (1 - (1 - V(wake_timer)) / timer_span)
                         + off * wake_time / t_switch * (V(wake_timer) - 1);
        wake = 0.5 * (1 + tanh(V(wake_timer) / 0.01));

        // offset loop: integrator int_a0 / (1 + s int_a0/wu), then 1 / (1 + s/wl) to the sink gate
        // dcoc_en low stops both, so the sink gate holds and the op-amp does not wind up; a leak
        // of 1e-9 of the closed loop's terms keeps a DC solution with the loop frozen. Power-down
        // stops both too and pulls them to where the sink carries nothing, as the transistors'
        // sink gate falls to vss, so that the loop acquires afresh on waking.
        hold = on * max(en, wake) + 1e-9;
        v_off = -i_ref / gm_sink;
        v_diff = V(out_p, vss) - V(out_n, vss) - (vout_p0 - vout_n0);
        I(amp) <+ ddt(V(amp)) / wu + hold * (V(amp) / int_a0 - v_diff) + off * (V(amp) - v_off) / (wu * t_switch);
        I(gate) <+ ddt(V(gate)) / wl + hold * (V(gate) - V(amp)) + off * (V(gate) - v_off) / (wl * t_switch);
    end
endmodule

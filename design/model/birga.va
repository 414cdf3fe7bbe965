// birga: behavioural model of the Birga LNA macro, for OpenVAF (continuous time only).
//
// Same pins as the transistor-level macro (design/spice/birga.spice). The model carries the
// differential mode: two cascaded two-ports in y parameters, the core (pads to drains) and the
// output buffer (drains to outputs), each y = G + jwC, with the core's figures following the trim
// code through the core current that the bias block sets. A third-order term sits on each stage's
// transconductance, input-referred noise (voltage en, current in, correlation c) at the pads, and
// the supply current against code. Common mode is not modelled: each pin pair only holds its DC
// level through r_cm. Every parameter is a block quantity at one corner; the comment beside it names
// the block bench of src/birga/model.py that gives it. Parameter values at a corner: that bench's
// birga_model.params (build/.../model/), written by the fit, never by hand.
//
// Equations (v = differential voltage, i = differential-mode current (ip - in)/2 into a pin pair):
//   code  = 8 b3 + 4 b2 + 2 b1 + b0,  bk = 1 / (1 + exp(-(V(trimk)/V(vdd) - 0.5) / code_soft))
//   icore = icore_0 + icore_step * code                    core current per side, from the bias DAC
//   u     = icore / icore_ref - 1
//   Y(u)  = Y_ref (1 + Y_1 u + Y_2 u^2)  for each G and C of the core's y11, y12, y21, y22
//   core:   i_pad = y11 vc + y12 vd          vc = v(pads) - en
//           i_d   = y21 (vc - k3c vc^3) + y22 vd
//   buffer: i_d  += b11 vd + b12 vo
//           i_o   = b21 (vd - k3b vd^3) + b22 vo
//   k3 = 4 / (3 A^2) for a stage whose input-referred IIP3 is a differential peak A per tone;
//   positive where the stage compresses
//   noise:  en (V^2/Hz), in (A^2/Hz) at the pads, correlation c; en and in follow u as the Y do
//   supply: I(vdd) = on (idd_0 + idd_step * code) + (1 - on) idd_off
//   power-down: on = 1 / (1 + exp(-(V(en)/V(vdd) - 0.5) / code_soft)); every y and noise term of
//   core and buffer is taken times on, so en = 0 leaves no gain and the outputs at v_out_dc
//   wake: held low through r_wake (the detector is judged on its transistor-level benches)

`include "disciplines.vams"

module birga(inp, inn, outp, outn, trim3, trim2, trim1, trim0, en, wake, vdd, vss);
    inout inp, inn, outp, outn, trim3, trim2, trim1, trim0, en, wake, vdd, vss;
    electrical inp, inn, outp, outn, trim3, trim2, trim1, trim0, en, wake, vdd, vss;
    electrical dp, dn;          // the core's drains (the buffer's inputs)
    electrical ne, nu;          // unit noise nodes: ne drives en and the correlated part of in

    // trim pins (the macro's inverters switch at about vdd/2)
    parameter real code_soft = 0.02;            // width of a pin's switching, share of vdd

    // the code sets the core current through the bias block's DAC: per side, and the supply current
    parameter real icore_0 = 400e-6;            // A, core current per side at code 0 (core and buffer block benches)
    parameter real icore_step = 10e-6;          // A per code (same)
    parameter real icore_ref = 480e-6;          // A, the current at which the core's Y_ref are given (code 8)
    parameter real idd_0 = 4.0e-3;              // A, supply current at code 0 (core block bench: core, bias, buffer)
    parameter real idd_step = 0.05e-3;          // A per code (same)
    // power-down: en = 0 takes every admittance and noise source of core and buffer to zero (the
    // outputs stay at v_out_dc through the common-mode terms) and the supply to idd_off
    parameter real idd_off = 40e-9;             // A, supply with en = 0 (power-down bench, tt)
    parameter real g_off = 1e-9;                // S, each pair's differential leak, so no node floats
    // wake: the model holds it low; the wake-up detector is judged on its transistor benches
    parameter real r_wake = 1e3;                // ohm, wake to vss

    // core block bench: differential y parameters of pair and boost, pads to drains, at icore_ref
    parameter real g11_ref = 0.0, g11_1 = 0.0, g11_2 = 0.0;  // S, input conductance (the match)
    parameter real c11_ref = 0.0, c11_1 = 0.0, c11_2 = 0.0;  // F, input capacitance
    parameter real g12_ref = 0.0, g12_1 = 0.0, g12_2 = 0.0;  // S, reverse transconductance (through ro and Cgd)
    parameter real c12_ref = 0.0, c12_1 = 0.0, c12_2 = 0.0;  // F
    parameter real g21_ref = 0.0, g21_1 = 0.0, g21_2 = 0.0;  // S, forward transconductance (boosted gm)
    parameter real c21_ref = 0.0, c21_1 = 0.0, c21_2 = 0.0;  // F, its phase lag as a transcapacitance
    parameter real g22_ref = 0.0, g22_1 = 0.0, g22_2 = 0.0;  // S, output conductance (R1, ro1, ro2)
    parameter real c22_ref = 0.0, c22_1 = 0.0, c22_2 = 0.0;  // F, output capacitance
    parameter real k3c = 0.0;                       // 1/V^2, the core's third-order term (core HD3 bench, schematic)

    // buffer block bench: differential y parameters, drains to outputs (untrimmed bias)
    parameter real b11_g = 0.0,  b11_c = 0.0;       // S, F: the buffer's input, the core's load
    parameter real b12_g = 0.0,  b12_c = 0.0;
    parameter real b21_g = 20e-3, b21_c = 0.0;      // the followers' transconductance
    parameter real b22_g = -20e-3, b22_c = 0.0;     // their output admittance (about -gm)
    parameter real k3b = 0.0;                       // 1/V^2, the buffer's third-order term (buffer HD3 bench, schematic)

    // noise at the input of core and buffer (core block bench, with its buffer: pads shorted, open, 100 ohm)
    parameter real en_ref = 1e-18, en_1 = 0.0, en_2 = 0.0;     // V^2/Hz at icore_ref, and against u
    parameter real in_ref = 1e-24, in_1 = 0.0, in_2 = 0.0;     // A^2/Hz
    parameter real c_en_in = 0.0;               // correlation of en and in (real)

    // DC levels of the pin pairs (core and buffer block operating points)
    parameter real v_in_dc = 0.35;              // V, the pads (CG sources)
    parameter real v_out_dc = 0.5;              // V, the outputs (follower sources)
    parameter real r_cm_in = 50.0;              // ohm, per pin, common mode only
    parameter real r_cm_out = 50.0;             // ohm

    real b3, b2, b1, b0, code, icore, u, supply;
    real g11, c11, g12, c12, g21, c21, g22, c22;
    real vc, vd, vo, en_amp, in_amp, e, on;

    analog function real bitof;
        input level, code_soft;
        real level, code_soft;
        begin
            bitof = 1.0 / (1.0 + exp(-(level - 0.5) / code_soft));
        end
    endfunction

    analog function real scaled;     // a block quantity at u: ref (1 + k1 u + k2 u^2)
        input ref, k1, k2, u;
        real ref, k1, k2, u;
        begin
            scaled = ref * (1.0 + k1 * u + k2 * u * u);
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.1);
        b3 = bitof(V(trim3, vss) / supply, code_soft);
        b2 = bitof(V(trim2, vss) / supply, code_soft);
        b1 = bitof(V(trim1, vss) / supply, code_soft);
        b0 = bitof(V(trim0, vss) / supply, code_soft);
        code = 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0;
        on = bitof(V(en, vss) / supply, code_soft);

        icore = icore_0 + icore_step * code;
        u = icore / icore_ref - 1.0;
        g11 = scaled(g11_ref, g11_1, g11_2, u);  c11 = scaled(c11_ref, c11_1, c11_2, u);
        g12 = scaled(g12_ref, g12_1, g12_2, u);  c12 = scaled(c12_ref, c12_1, c12_2, u);
        g21 = scaled(g21_ref, g21_1, g21_2, u);  c21 = scaled(c21_ref, c21_1, c21_2, u);
        g22 = scaled(g22_ref, g22_1, g22_2, u);  c22 = scaled(c22_ref, c22_1, c22_2, u);
        g11 = on * g11;  c11 = on * c11;  g12 = on * g12;  c12 = on * c12;
        g21 = on * g21;  c21 = on * c21;  g22 = on * g22;  c22 = on * c22;
        en_amp = on * sqrt(scaled(en_ref, en_1, en_2, u));
        in_amp = on * sqrt(scaled(in_ref, in_1, in_2, u));

        // unit noise sources: 1 A^2/Hz into 1 ohm is 1 V^2/Hz
        I(ne, vss) <+ V(ne, vss);
        I(ne, vss) <+ white_noise(1.0, "en");
        I(nu, vss) <+ V(nu, vss);
        I(nu, vss) <+ white_noise(1.0, "in_uncorrelated");
        e = en_amp * V(ne, vss);

        vc = V(inp, inn) - e;
        vd = V(dp, dn);
        vo = V(outp, outn);

        // core: pads to drains
        I(inp, inn) <+ g11 * vc + c11 * ddt(vc) + g12 * vd + c12 * ddt(vd);
        I(inp, inn) <+ in_amp * (c_en_in * V(ne, vss) + sqrt(1.0 - c_en_in * c_en_in) * V(nu, vss));
        I(dp, dn) <+ g21 * (vc - k3c * vc * vc * vc) + c21 * ddt(vc)
                     + g22 * vd + c22 * ddt(vd);

        // buffer: drains to outputs
        I(dp, dn) <+ on * (b11_g * vd + b11_c * ddt(vd) + b12_g * vo + b12_c * ddt(vo));
        I(outp, outn) <+ on * (b21_g * (vd - k3b * vd * vd * vd) + b21_c * ddt(vd)
                               + b22_g * vo + b22_c * ddt(vo));
        I(inp, inn) <+ g_off * vc;
        I(dp, dn) <+ g_off * vd;
        I(outp, outn) <+ g_off * vo;

        // common mode: each pair sits at its DC level; these currents are equal on both pins,
        // so they add nothing to the differential mode
        I(inp, vss) <+ (0.5 * V(inp, vss) + 0.5 * V(inn, vss) - v_in_dc) / r_cm_in;
        I(inn, vss) <+ (0.5 * V(inp, vss) + 0.5 * V(inn, vss) - v_in_dc) / r_cm_in;
        I(outp, vss) <+ (0.5 * V(outp, vss) + 0.5 * V(outn, vss) - v_out_dc) / r_cm_out;
        I(outn, vss) <+ (0.5 * V(outp, vss) + 0.5 * V(outn, vss) - v_out_dc) / r_cm_out;
        I(dp, vss) <+ (0.5 * V(dp, vss) + 0.5 * V(dn, vss)) * 1e-3;
        I(dn, vss) <+ (0.5 * V(dp, vss) + 0.5 * V(dn, vss)) * 1e-3;

        // supply
        I(vdd, vss) <+ on * (idd_0 + idd_step * code) + (1.0 - on) * idd_off;
        I(wake, vss) <+ V(wake, vss) / r_wake;
    end
endmodule

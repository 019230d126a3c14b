// ---------------------------------------------------------------------------
// tia.va    behavioural model of the two-range TIA
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module tia(VDD, VSS, INP, INN, OUTP, OUTN, VCM, EN, RNG);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, EN, RNG;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, EN, RNG;

    // OTA differential path, states in volts of output
    electrical dm1, dm2, dm3, dm3c, dmz;
    // OTA common-mode path
    electrical cm1, cm2, cm3, cmz;
    // input voltage noise, 1 V per A
    electrical en;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // OTA differential open-circuit gain
    parameter real a0      = 1e3;                      // V/V, signed
    parameter real p1      = 100e3  from (0:inf);      // Hz
    parameter real p2      = 300e6  from (0:inf);      // Hz
    parameter real p3      = 1e9    from (0:inf);      // Hz
    parameter real fz      = 1e9    exclude 0;         // Hz, negative in the right half plane
    parameter real a3      = 0;                        // 1/V^2, output-stage cubic
    parameter real xlim    = 1      from (0:inf);      // V, reach of the cubic, past its fitted sweep
    // OTA differential output impedance, a side
    parameter real ro      = 1e3    from (0:inf);      // ohm at dc
    parameter real ro_fz   = 1e6    from (0:inf);      // Hz
    parameter real ro_fp   = 1e6    from (0:inf);      // Hz
    // OTA common-mode path, from VCM to the output common mode
    parameter real c0      = 1;                        // V/V
    parameter real cp1     = 10e6   from (0:inf);      // Hz
    parameter real cp2     = 100e6  from (0:inf);      // Hz
    parameter real cp3     = 1e9    from (0:inf);      // Hz
    parameter real cfz     = 1e9    exclude 0;         // Hz, negative in the right half plane
    parameter real vcm_ref = 0.7;                      // V, VCM of the fit
    parameter real vcm_out = 0.7;                      // V, output common mode at vcm_ref
    parameter real rc      = 100    from (0:inf);      // ohm, common-mode output impedance at dc
    parameter real rc_fz   = 1e6    from (0:inf);      // Hz
    parameter real rc_fp   = 1e6    from (0:inf);      // Hz
    // OTA inputs
    parameter real cin     = 1e-12  from [0:inf);      // F, each input to VSS
    parameter real cid     = 0      from [0:inf);      // F, between the inputs
    parameter real en_w    = 3e-9   from [0:inf);      // V/rtHz, differential, white
    parameter real en_fc   = 0      from [0:inf);      // Hz, flicker corner of en
    parameter real in_w    = 0      from [0:inf);      // A/rtHz, each input, white
    parameter real in_fc   = 0      from [0:inf);      // Hz, flicker corner of in
    // feedback network, a side
    parameter real rf      = 20e3   from (0:inf);      // ohm, both ranges
    parameter real cf      = 8e-12  from [0:inf);      // F, both ranges
    parameter real rsw     = 5e3    from (0:inf);      // ohm, added in range H
    parameter real cfi_l   = 0      from [0:inf);      // F, network and wire at the input, range L
    parameter real cfi_h   = 0      from [0:inf);      // F, the same in range H
    parameter real cfo_l   = 0      from [0:inf);      // F, network and wire at the output, range L
    parameter real cfo_h   = 0      from [0:inf);      // F, the same in range H
    // supply
    parameter real idd     = 0      from [0:inf);      // A, VDD to VSS with EN high
    // control inputs
    parameter real vlogic  = 0.05   from (0:inf);      // V, width of the EN and RNG thresholds

    real vid, vx, vc, xs, vod_oc, vcm_oc, vod, vocm;
    real idm, icm, on, high, grsw, cfi, cfo;

    analog begin

        // -------------------------------------------------------------------
        // Controls, thresholds at half the supply
        // -------------------------------------------------------------------

        on   = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        high = 0.5 * (1 + tanh((V(RNG, VSS) - 0.5 * V(VDD, VSS)) / vlogic));

        // supply current of the corner's fit, collapsed with EN
        I(VDD, VSS) <+ on * idd;

        // -------------------------------------------------------------------
        // OTA inputs
        // -------------------------------------------------------------------

        // input voltage noise en = V(en), white and flicker
        I(en) <+ V(en);
        I(en) <+ white_noise(en_w * en_w, "ota_en");
        I(en) <+ flicker_noise(en_w * en_w * en_fc, 1, "ota_en_flicker");
        vid = V(INP, INN) + V(en);

        I(INP, VSS) <+ cin * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin * ddt(V(INN, VSS));
        I(INP, INN) <+ cid * ddt(V(INP, INN));
        I(INP, VSS) <+ white_noise(in_w * in_w, "ota_in");
        I(INP, VSS) <+ flicker_noise(in_w * in_w * in_fc, 1, "ota_in_flicker");
        I(INN, VSS) <+ white_noise(in_w * in_w, "ota_in");
        I(INN, VSS) <+ flicker_noise(in_w * in_w * in_fc, 1, "ota_in_flicker");

        // -------------------------------------------------------------------
        // Differential path
        // -------------------------------------------------------------------

        // a0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)(1 + s/w3))
        I(dm1) <+ V(dm1) - on * a0 * vid + ddt(V(dm1)) / (`M_TWO_PI * p1);
        I(dm2) <+ V(dm2) - V(dm1) - ddt(V(dm1)) / (`M_TWO_PI * fz) + ddt(V(dm2)) / (`M_TWO_PI * p2);
        I(dm3) <+ V(dm3) - V(dm2) + ddt(V(dm3)) / (`M_TWO_PI * p3);

        // Output stage, open circuit. Its cubic sits inside the Miller
        // loop, which takes it down as the gain falls above p1.
        // The cubic's argument is limited smoothly beyond xlim, and never
        // reaches the fold of x - a3 x^3, so a large signal cannot lock.
        vx = V(dm3);
        xs = min(xlim, sqrt(0.25 / max(abs(a3), 1e-9)));
        vc = vx / pow(1 + pow(vx / xs, 8), 0.125);
        I(dm3c) <+ V(dm3c) - vc * vc * vc + ddt(V(dm3c)) / (`M_TWO_PI * p1);
        vod_oc = vx - a3 * V(dm3c);

        // -------------------------------------------------------------------
        // Common-mode path
        // -------------------------------------------------------------------

        I(cm1) <+ V(cm1) - c0 * (V(VCM, VSS) - vcm_ref) + ddt(V(cm1)) / (`M_TWO_PI * cp1);
        I(cm2) <+ V(cm2) - V(cm1) - ddt(V(cm1)) / (`M_TWO_PI * cfz) + ddt(V(cm2)) / (`M_TWO_PI * cp2);
        I(cm3) <+ V(cm3) - V(cm2) + ddt(V(cm3)) / (`M_TWO_PI * cp3);
        vcm_oc = on * (vcm_out + V(cm3));

        // -------------------------------------------------------------------
        // Outputs, Norton form of each path
        // -------------------------------------------------------------------

        vod  = V(OUTP, OUTN);
        vocm = 0.5 * (V(OUTP, VSS) + V(OUTN, VSS));

        // idm = (vod_oc - vod) / (2 Zo), Zo = ro (1 + s/wz) / (1 + s/wp)
        I(dmz) <+ V(dmz) - 0.5 * (vod_oc - vod) + ddt(V(dmz)) / (`M_TWO_PI * ro_fz);
        idm = (V(dmz) + ddt(V(dmz)) / (`M_TWO_PI * ro_fp)) / ro;

        // icm = (vcm_oc - vocm) / Zc, Zc = rc (1 + s/wz) / (1 + s/wp)
        I(cmz) <+ V(cmz) - (vcm_oc - vocm) + ddt(V(cmz)) / (`M_TWO_PI * rc_fz);
        icm = (V(cmz) + ddt(V(cmz)) / (`M_TWO_PI * rc_fp)) / rc;

        I(VSS, OUTP) <+ icm + idm;
        I(VSS, OUTN) <+ icm - idm;

        // -------------------------------------------------------------------
        // Feedback network, OUTP to INN and OUTN to INP
        // -------------------------------------------------------------------

        grsw = high / rsw;
        I(OUTP, INN) <+ V(OUTP, INN) * (1 / rf + grsw) + cf * ddt(V(OUTP, INN));
        I(OUTN, INP) <+ V(OUTN, INP) * (1 / rf + grsw) + cf * ddt(V(OUTN, INP));
        I(OUTP, INN) <+ white_noise(4 * `P_K * $temperature * (1 / rf + grsw), "feedback");
        I(OUTN, INP) <+ white_noise(4 * `P_K * $temperature * (1 / rf + grsw), "feedback");

        // the range switch's own capacitance moves with RNG
        cfi = cfi_l + high * (cfi_h - cfi_l);
        cfo = cfo_l + high * (cfo_h - cfo_l);
        I(INP, VSS)  <+ ddt(cfi * V(INP, VSS));
        I(INN, VSS)  <+ ddt(cfi * V(INN, VSS));
        I(OUTP, VSS) <+ ddt(cfo * V(OUTP, VSS));
        I(OUTN, VSS) <+ ddt(cfo * V(OUTN, VSS));
    end
endmodule

// ------------------------------------------------------------------
// tma_bias.va   TMA2X2 bias generator over code, supply and temperature
// ------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module tma_bias(vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas);
    inout vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas;
    electrical vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas;

    // Expansion point: trim code, supply in V and temperature in C
    parameter real code0 = 8.0;
    parameter real vdd0  = 1.2;
    parameter real tnom  = 27.0;

    // Quadratic surfaces in code (n), supply (v) and temperature (t)
    // of each output, V, and of the supply current, A
    parameter real vb1_dc  = 0.74;
    parameter real vb1_n   = 0.0;
    parameter real vb1_v   = 0.0;
    parameter real vb1_t   = 0.0;
    parameter real vb1_nn  = 0.0;
    parameter real vb1_nv  = 0.0;
    parameter real vb1_nt  = 0.0;
    parameter real vb1_vv  = 0.0;
    parameter real vb1_vt  = 0.0;
    parameter real vb1_tt  = 0.0;

    parameter real vb2_dc  = 0.74;
    parameter real vb2_n   = 0.0;
    parameter real vb2_v   = 0.0;
    parameter real vb2_t   = 0.0;
    parameter real vb2_nn  = 0.0;
    parameter real vb2_nv  = 0.0;
    parameter real vb2_nt  = 0.0;
    parameter real vb2_vv  = 0.0;
    parameter real vb2_vt  = 0.0;
    parameter real vb2_tt  = 0.0;

    parameter real vcas_dc = 1.13;
    parameter real vcas_n  = 0.0;
    parameter real vcas_v  = 0.0;
    parameter real vcas_t  = 0.0;
    parameter real vcas_nn = 0.0;
    parameter real vcas_nv = 0.0;
    parameter real vcas_nt = 0.0;
    parameter real vcas_vv = 0.0;
    parameter real vcas_vt = 0.0;
    parameter real vcas_tt = 0.0;

    parameter real idd_dc  = 0.0;
    parameter real idd_n   = 0.0;
    parameter real idd_v   = 0.0;
    parameter real idd_t   = 0.0;
    parameter real idd_nn  = 0.0;
    parameter real idd_nv  = 0.0;
    parameter real idd_nt  = 0.0;
    parameter real idd_vv  = 0.0;
    parameter real idd_vt  = 0.0;
    parameter real idd_tt  = 0.0;

    // vcas cannot rise above the supply. The knee is rounded over
    // this width, V.
    parameter real vcas_knee = 3e-3 from (0:inf);

    // Output resistances
    parameter real rb1  = 1e3 from (0:inf);
    parameter real rb2  = 1e3 from (0:inf);
    parameter real rcas = 1e3 from (0:inf);

    // Open pins draw a leakage, so a deck that leaves them open solves
    parameter real gleak = 1e-12 from (0:inf);

    real supply, on, n, v, t;
    real out1, out2, cascode, current;

    analog function real surface;
        input a, a_u, a_w, a_t, a_uu, a_uw, a_ut, a_ww, a_wt, a_tt, u, w, t;
        real a, a_u, a_w, a_t, a_uu, a_uw, a_ut, a_ww, a_wt, a_tt, u, w, t;
        begin
            surface = a + a_u * u + a_w * w + a_t * t
                + a_uu * u * u + a_uw * u * w + a_ut * u * t
                + a_ww * w * w + a_wt * w * t + a_tt * t * t;
        end
    endfunction

    analog function real bit;
        input level, supply;
        real level, supply;
        begin
            bit = 0.5 * (1.0 + tanh((level - 0.5 * supply) / 0.05));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        on = bit(V(en, vss), supply);

        // Code from the trim pins
        n = 8.0 * bit(V(trim3, vss), supply) + 4.0 * bit(V(trim2, vss), supply)
            + 2.0 * bit(V(trim1, vss), supply) + bit(V(trim0, vss), supply) - code0;
        v = supply - vdd0;
        t = $temperature - `P_CELSIUS0 - tnom;

        out1 = surface(vb1_dc, vb1_n, vb1_v, vb1_t, vb1_nn, vb1_nv, vb1_nt, vb1_vv, vb1_vt, vb1_tt, n, v, t);
        out2 = surface(vb2_dc, vb2_n, vb2_v, vb2_t, vb2_nn, vb2_nv, vb2_nt, vb2_vv, vb2_vt, vb2_tt, n, v, t);
        cascode = surface(vcas_dc, vcas_n, vcas_v, vcas_t, vcas_nn, vcas_nv, vcas_nt, vcas_vv, vcas_vt, vcas_tt, n, v, t);
        current = surface(idd_dc, idd_n, idd_v, idd_t, idd_nn, idd_nv, idd_nt, idd_vv, idd_vt, idd_tt, n, v, t);

        // Smooth minimum of the surface and the supply
        cascode = min(cascode, supply) - vcas_knee * ln(1.0 + exp(-abs(cascode - supply) / vcas_knee));

        I(vb1, vss)  <+ (V(vb1, vss) - on * out1) / rb1;
        I(vb2, vss)  <+ (V(vb2, vss) - on * out2) / rb2;
        I(vcas, vss) <+ (V(vcas, vss) - on * cascode) / rcas;
        I(vdd, vss)  <+ on * current;

        I(en, vss)    <+ gleak * V(en, vss);
        I(trim3, vss) <+ gleak * V(trim3, vss);
        I(trim2, vss) <+ gleak * V(trim2, vss);
        I(trim1, vss) <+ gleak * V(trim1, vss);
        I(trim0, vss) <+ gleak * V(trim0, vss);
    end
endmodule

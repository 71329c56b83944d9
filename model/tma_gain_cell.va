// ------------------------------------------------------------------
// tma_gain_cell.va   TMA2X2 gain cell, behavioural transconductor
// ------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module tma_gain_cell(d, g, c, s);
    inout d, g, c, s;
    electrical d, g, c, s;
    electrical bias, gate, drain, lagged, passed;

    // Expansion point: gate, cascode gate and drain voltage, and
    // temperature in C
    parameter real vg0  = 0.74;
    parameter real vc0  = 1.13;
    parameter real vd0  = 1.2;
    parameter real tnom = 27.0;

    // Low-pass of the gate bias, s
    parameter real tau_bias = 1e-6 from (0:inf);

    // Quadratic surfaces in gate bias (g), cascode gate (c) and
    // temperature (t): bias current, A, and the terms of the drain
    // current about the bias, A/V, A/V^2, A/V^3
    parameter real id0    = 0.0;
    parameter real id0_g  = 0.0;
    parameter real id0_c  = 0.0;
    parameter real id0_t  = 0.0;
    parameter real id0_gg = 0.0;
    parameter real id0_gc = 0.0;
    parameter real id0_gt = 0.0;
    parameter real id0_cc = 0.0;
    parameter real id0_ct = 0.0;
    parameter real id0_tt = 0.0;

    parameter real gm1    = 0.0;
    parameter real gm1_g  = 0.0;
    parameter real gm1_c  = 0.0;
    parameter real gm1_t  = 0.0;
    parameter real gm1_gg = 0.0;
    parameter real gm1_gc = 0.0;
    parameter real gm1_gt = 0.0;
    parameter real gm1_cc = 0.0;
    parameter real gm1_ct = 0.0;
    parameter real gm1_tt = 0.0;

    parameter real gm2    = 0.0;
    parameter real gm2_g  = 0.0;
    parameter real gm2_c  = 0.0;
    parameter real gm2_t  = 0.0;
    parameter real gm2_gg = 0.0;
    parameter real gm2_gc = 0.0;
    parameter real gm2_gt = 0.0;
    parameter real gm2_cc = 0.0;
    parameter real gm2_ct = 0.0;
    parameter real gm2_tt = 0.0;

    parameter real gm3    = 0.0;
    parameter real gm3_g  = 0.0;
    parameter real gm3_c  = 0.0;
    parameter real gm3_t  = 0.0;
    parameter real gm3_gg = 0.0;
    parameter real gm3_gc = 0.0;
    parameter real gm3_gt = 0.0;
    parameter real gm3_cc = 0.0;
    parameter real gm3_ct = 0.0;
    parameter real gm3_tt = 0.0;

    // Planes in the same three variables: output conductance, the
    // input and output branches (a capacitance with its series loss),
    // gate-drain capacitance and the cascode lag (a pole, then a
    // first-order all-pass)
    parameter real gds        = 0.0;
    parameter real gds_g      = 0.0;
    parameter real gds_c      = 0.0;
    parameter real gds_t      = 0.0;
    parameter real cin        = 0.0;
    parameter real cin_g      = 0.0;
    parameter real cin_c      = 0.0;
    parameter real cin_t      = 0.0;
    parameter real rin        = 0.0;
    parameter real rin_g      = 0.0;
    parameter real rin_c      = 0.0;
    parameter real rin_t      = 0.0;
    parameter real cgd        = 0.0;
    parameter real cgd_g      = 0.0;
    parameter real cgd_c      = 0.0;
    parameter real cgd_t      = 0.0;
    parameter real cout       = 0.0;
    parameter real cout_g     = 0.0;
    parameter real cout_c     = 0.0;
    parameter real cout_t     = 0.0;
    parameter real rout       = 0.0;
    parameter real rout_g     = 0.0;
    parameter real rout_c     = 0.0;
    parameter real rout_t     = 0.0;
    parameter real tau_pole   = 0.0;
    parameter real tau_pole_g = 0.0;
    parameter real tau_pole_c = 0.0;
    parameter real tau_pole_t = 0.0;
    parameter real tau_pass   = 0.0;
    parameter real tau_pass_g = 0.0;
    parameter real tau_pass_c = 0.0;
    parameter real tau_pass_t = 0.0;

    real u, w, t, v;
    real bias_current, g1, g2, g3, current;
    real conductance, c_in, r_in, c_gd, c_out, r_out, t_pole, t_pass;

    analog function real surface;
        input a, a_u, a_w, a_t, a_uu, a_uw, a_ut, a_ww, a_wt, a_tt, u, w, t;
        real a, a_u, a_w, a_t, a_uu, a_uw, a_ut, a_ww, a_wt, a_tt, u, w, t;
        begin
            surface = a + a_u * u + a_w * w + a_t * t
                + a_uu * u * u + a_uw * u * w + a_ut * u * t
                + a_ww * w * w + a_wt * w * t + a_tt * t * t;
        end
    endfunction

    analog function real plane;
        input a, a_u, a_w, a_t, u, w, t;
        real a, a_u, a_w, a_t, u, w, t;
        begin
            plane = a + a_u * u + a_w * w + a_t * t;
        end
    endfunction

    analog begin
        // Gate bias, held free of the signal by the low-pass. The
        // internal nodes carry volts across 1 ohm.
        I(bias) <+ V(bias) - V(g, s) + tau_bias * ddt(V(bias));

        u = V(bias) - vg0;
        w = V(c, s) - vc0;
        t = $temperature - `P_CELSIUS0 - tnom;

        // Terms of the drain current at the bias
        bias_current = surface(id0, id0_g, id0_c, id0_t, id0_gg, id0_gc, id0_gt, id0_cc, id0_ct, id0_tt, u, w, t);
        g1 = surface(gm1, gm1_g, gm1_c, gm1_t, gm1_gg, gm1_gc, gm1_gt, gm1_cc, gm1_ct, gm1_tt, u, w, t);
        g2 = surface(gm2, gm2_g, gm2_c, gm2_t, gm2_gg, gm2_gc, gm2_gt, gm2_cc, gm2_ct, gm2_tt, u, w, t);
        g3 = surface(gm3, gm3_g, gm3_c, gm3_t, gm3_gg, gm3_gc, gm3_gt, gm3_cc, gm3_ct, gm3_tt, u, w, t);

        // Branches at the bias
        conductance = plane(gds, gds_g, gds_c, gds_t, u, w, t);
        c_in   = plane(cin, cin_g, cin_c, cin_t, u, w, t);
        r_in   = plane(rin, rin_g, rin_c, rin_t, u, w, t);
        c_gd   = plane(cgd, cgd_g, cgd_c, cgd_t, u, w, t);
        c_out  = plane(cout, cout_g, cout_c, cout_t, u, w, t);
        r_out  = plane(rout, rout_g, rout_c, rout_t, u, w, t);
        t_pole = max(plane(tau_pole, tau_pole_g, tau_pole_c, tau_pole_t, u, w, t), 0.0);
        t_pass = max(plane(tau_pass, tau_pass_g, tau_pass_c, tau_pass_t, u, w, t), 0.0);

        // Drain current about the bias
        v = V(g, s) - V(bias);
        current = bias_current + g1 * v + g2 * v * v + g3 * v * v * v;

        // Cascode lag. Each factor that moves with the bias is kept inside
        // ddt, because OpenVAF turns a factor outside ddt into an implicit
        // equation, on which the two-tone transient stopped at its start.
        I(lagged) <+ V(lagged) - current + ddt(t_pole * V(lagged));
        I(passed) <+ V(passed) - V(lagged) + ddt(0.5 * t_pass * V(passed));
        I(d, s)   <+ 2.0 * V(passed) - V(lagged) + conductance * (V(d, s) - vd0);

        // Branches
        I(g, gate)  <+ V(g, gate) / max(r_in, 1e-3);
        I(gate, s)  <+ ddt(c_in * V(gate, s));
        I(g, d)     <+ ddt(c_gd * V(g, d));
        I(d, drain) <+ V(d, drain) / max(r_out, 1e-3);
        I(drain, s) <+ ddt(c_out * V(drain, s));
    end
endmodule

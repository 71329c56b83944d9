// ------------------------------------------------------------------
// tma_gain_cell.va   TMA2X2 gain cell, behavioural transconductor
// ------------------------------------------------------------------

`include "disciplines.vams"

module tma_gain_cell(d, g, s);
    inout d, g, s;
    electrical d, g, s;
    electrical gate, drain, lagged, passed;

    // Bias point
    parameter real vgs0 = 0.7;
    parameter real vds0 = 1.0;
    parameter real id0  = 0.0;

    // Drain current about the bias, A/V, A/V^2, A/V^3
    parameter real gm1 = 0.0 from [0:inf);
    parameter real gm2 = 0.0;
    parameter real gm3 = 0.0;

    // Cascode lag: a pole, then a first-order all-pass
    parameter real tau_pole = 0.0 from [0:inf);
    parameter real tau_pass = 0.0 from [0:inf);

    // Input and output branches, each a capacitance with its series loss
    parameter real cin  = 0.0 from [0:inf);
    parameter real rin  = 0.0 from [0:inf);
    parameter real cgd  = 0.0 from [0:inf);
    parameter real gds  = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real rout = 0.0 from [0:inf);

    real v, current;

    analog begin
        v = V(g, s) - vgs0;
        current = gm1 * v + gm2 * v * v + gm3 * v * v * v;

        // The internal nodes carry currents as volts across 1 ohm
        I(lagged) <+ V(lagged) - current + tau_pole * ddt(V(lagged));
        I(passed) <+ V(passed) - V(lagged) + 0.5 * tau_pass * ddt(V(passed));
        I(d, s)   <+ id0 + 2.0 * V(passed) - V(lagged) + gds * (V(d, s) - vds0);

        // Capacitances
        I(g, gate)  <+ V(g, gate) / max(rin, 1e-3);
        I(gate, s)  <+ ddt(cin * V(gate, s));
        I(g, d)     <+ ddt(cgd * V(g, d));
        I(d, drain) <+ V(d, drain) / max(rout, 1e-3);
        I(drain, s) <+ ddt(cout * V(drain, s));
    end
endmodule

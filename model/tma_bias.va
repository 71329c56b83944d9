// ------------------------------------------------------------------
// tma_bias.va   TMA2X2 bias generator at one trim code
// ------------------------------------------------------------------

`include "disciplines.vams"

module tma_bias(vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas);
    inout vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas;
    electrical vdd, vss, en, trim3, trim2, trim1, trim0, vb1, vb2, vcas;

    // Outputs and supply current when enabled, at the code the
    // parameters were taken at
    parameter real vb1_dc  = 0.74;
    parameter real vb2_dc  = 0.74;
    parameter real vcas_dc = 1.13;
    parameter real idd     = 0.0;
    parameter real rb1     = 1e3 from (0:inf);
    parameter real rb2     = 1e3 from (0:inf);
    parameter real rcas    = 1e3 from (0:inf);

    // Open pins draw a leakage, so a deck that leaves them open solves
    parameter real gleak = 1e-12 from (0:inf);

    real on;

    analog begin
        on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.05));

        I(vb1, vss)  <+ (V(vb1, vss) - on * vb1_dc) / rb1;
        I(vb2, vss)  <+ (V(vb2, vss) - on * vb2_dc) / rb2;
        I(vcas, vss) <+ (V(vcas, vss) - on * vcas_dc) / rcas;
        I(vdd, vss)  <+ on * idd;

        I(en, vss)    <+ gleak * V(en, vss);
        I(trim3, vss) <+ gleak * V(trim3, vss);
        I(trim2, vss) <+ gleak * V(trim2, vss);
        I(trim1, vss) <+ gleak * V(trim1, vss);
        I(trim0, vss) <+ gleak * V(trim0, vss);
    end
endmodule

// Leeward-Bias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module leeward_bias(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd,
                    src0, src1, src2, src3, snk0, snk1, snk2, snk3);
    inout vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd;
    inout src0, src1, src2, src3, snk0, snk1, snk2, snk3;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd;
    electrical src0, src1, src2, src3, snk0, snk1, snk2, snk3;

    // Defaults are the fit at tt, 27 C, with the extracted bank
    // (python3 -m leeward.model --extracted). Fit each corner with the model bench.

    // reference divider
    parameter real ratio = 0.50002 from (0:1);
    parameter real rdiv = 237.50e3 from (0:inf);

    // loop offset at the trim supply, and its supply slope
    parameter real vnom = 1.8 from (0:inf);
    parameter real voffset = 62.7e-6;
    parameter real voffset_slope = 0.306e-3;

    // ladder with every segment in, and the resistance that each trim bit shorts
    parameter real rladder = 76.590e3 from (0:inf);
    parameter real rbit0 = 0.8804e3;
    parameter real rbit1 = 1.8023e3;
    parameter real rbit2 = 3.6473e3;
    parameter real rbit3 = 7.3376e3;
    parameter real rbit4 = 14.717e3;

    // mirror gain of each output over the reference branch, and its supply slope (1/V)
    parameter real gain_src0 = 0.99964;
    parameter real gain_src1 = 0.99964;
    parameter real gain_src2 = 0.99964;
    parameter real gain_src3 = 0.99964;
    parameter real gain_snk0 = 1.00013;
    parameter real gain_snk1 = 1.00013;
    parameter real gain_snk2 = 1.00013;
    parameter real gain_snk3 = 1.00013;
    parameter real slope_src0 = -0.48e-3;
    parameter real slope_src1 = -0.48e-3;
    parameter real slope_src2 = -0.48e-3;
    parameter real slope_src3 = -0.48e-3;
    parameter real slope_snk0 = 0.49e-3;
    parameter real slope_snk1 = 0.49e-3;
    parameter real slope_snk2 = 0.49e-3;
    parameter real slope_snk3 = 0.49e-3;

    // relative output conductance about mid-rail (1/V of headroom)
    parameter real lambda_src = 1.27e-3;
    parameter real lambda_snk = 0.92e-3;

    // supply current without the sourced outputs
    parameter real iq = 67.11e-6 from [0:inf);
    parameter real iq_slope = 5.6e-6;
    parameter real ioff = 10e-9 from [0:inf);

    // Pins switch smoothly, and an output loses its current within about
    // vknee of the rail. Neither edge is fitted.
    parameter real vsoft = 20e-3 from (0:inf);
    parameter real vknee = 50e-3 from (0:inf);

    real supply, swing, on, bit0, bit1, bit2, bit3, bit4;
    real resistance, vtop, iref;
    real headroom0, headroom1, headroom2, headroom3;
    real level0, level1, level2, level3;

    analog begin
        supply = V(vdd, vss);
        swing = supply - vnom;

        // pins against half the supply
        on = 0.5 * (1 - tanh((V(pd, vss) - supply / 2) / vsoft));
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / vsoft));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / vsoft));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / vsoft));
        bit3 = 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / vsoft));
        bit4 = 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / vsoft));

        // I_ref = (ratio * V_ref + V_os) / R(code)
        resistance = rladder - bit0 * rbit0 - bit1 * rbit1 - bit2 * rbit2
                     - bit3 * rbit3 - bit4 * rbit4;
        vtop = ratio * V(vref, vss) + voffset + voffset_slope * swing;
        iref = on * vtop / resistance;

        // headroom of each output
        headroom0 = V(vdd, src0);
        headroom1 = V(vdd, src1);
        headroom2 = V(vdd, src2);
        headroom3 = V(vdd, src3);
        level0 = V(snk0, vss);
        level1 = V(snk1, vss);
        level2 = V(snk2, vss);
        level3 = V(snk3, vss);

        // sourced outputs
        I(vdd, src0) <+ gain_src0 * (1 + slope_src0 * swing) * iref
                        * (1 + lambda_src * (headroom0 - supply / 2)) * tanh(headroom0 / vknee);
        I(vdd, src1) <+ gain_src1 * (1 + slope_src1 * swing) * iref
                        * (1 + lambda_src * (headroom1 - supply / 2)) * tanh(headroom1 / vknee);
        I(vdd, src2) <+ gain_src2 * (1 + slope_src2 * swing) * iref
                        * (1 + lambda_src * (headroom2 - supply / 2)) * tanh(headroom2 / vknee);
        I(vdd, src3) <+ gain_src3 * (1 + slope_src3 * swing) * iref
                        * (1 + lambda_src * (headroom3 - supply / 2)) * tanh(headroom3 / vknee);

        // sunk outputs
        I(snk0, vss) <+ gain_snk0 * (1 + slope_snk0 * swing) * iref
                        * (1 + lambda_snk * (level0 - supply / 2)) * tanh(level0 / vknee);
        I(snk1, vss) <+ gain_snk1 * (1 + slope_snk1 * swing) * iref
                        * (1 + lambda_snk * (level1 - supply / 2)) * tanh(level1 / vknee);
        I(snk2, vss) <+ gain_snk2 * (1 + slope_snk2 * swing) * iref
                        * (1 + lambda_snk * (level2 - supply / 2)) * tanh(level2 / vknee);
        I(snk3, vss) <+ gain_snk3 * (1 + slope_snk3 * swing) * iref
                        * (1 + lambda_snk * (level3 - supply / 2)) * tanh(level3 / vknee);

        // supply and reference pins
        I(vdd, vss) <+ on * (iq + iq_slope * swing) + (1 - on) * ioff;
        I(vref, vss) <+ V(vref, vss) / rdiv;
    end
endmodule

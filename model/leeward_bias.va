// Leeward-Bias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module leeward_bias(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd,
                    en_src0, en_src1, en_src2, en_src3, en_snk0, en_snk1, en_snk2, en_snk3,
                    src0, src1, src2, src3, snk0, snk1, snk2, snk3);
    inout vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd;
    inout en_src0, en_src1, en_src2, en_src3, en_snk0, en_snk1, en_snk2, en_snk3;
    inout src0, src1, src2, src3, snk0, snk1, snk2, snk3;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, pd;
    electrical en_src0, en_src1, en_src2, en_src3, en_snk0, en_snk1, en_snk2, en_snk3;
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
    real enable_src0, enable_src1, enable_src2, enable_src3;
    real enable_snk0, enable_snk1, enable_snk2, enable_snk3;
    real resistance, vtop, iref;
    real unit_src0, unit_src1, unit_src2, unit_src3;
    real unit_snk0, unit_snk1, unit_snk2, unit_snk3;
    real dump;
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
        enable_src0 = 0.5 * (1 + tanh((V(en_src0, vss) - supply / 2) / vsoft));
        enable_src1 = 0.5 * (1 + tanh((V(en_src1, vss) - supply / 2) / vsoft));
        enable_src2 = 0.5 * (1 + tanh((V(en_src2, vss) - supply / 2) / vsoft));
        enable_src3 = 0.5 * (1 + tanh((V(en_src3, vss) - supply / 2) / vsoft));
        enable_snk0 = 0.5 * (1 + tanh((V(en_snk0, vss) - supply / 2) / vsoft));
        enable_snk1 = 0.5 * (1 + tanh((V(en_snk1, vss) - supply / 2) / vsoft));
        enable_snk2 = 0.5 * (1 + tanh((V(en_snk2, vss) - supply / 2) / vsoft));
        enable_snk3 = 0.5 * (1 + tanh((V(en_snk3, vss) - supply / 2) / vsoft));

        // I_ref = (ratio * V_ref + V_os) / R(code)
        resistance = rladder - bit0 * rbit0 - bit1 * rbit1 - bit2 * rbit2
                     - bit3 * rbit3 - bit4 * rbit4;
        vtop = ratio * V(vref, vss) + voffset + voffset_slope * swing;
        iref = on * vtop / resistance;

        // I_unit = gain * (1 + slope * swing) * I_ref
        unit_src0 = gain_src0 * (1 + slope_src0 * swing) * iref;
        unit_src1 = gain_src1 * (1 + slope_src1 * swing) * iref;
        unit_src2 = gain_src2 * (1 + slope_src2 * swing) * iref;
        unit_src3 = gain_src3 * (1 + slope_src3 * swing) * iref;
        unit_snk0 = gain_snk0 * (1 + slope_snk0 * swing) * iref;
        unit_snk1 = gain_snk1 * (1 + slope_snk1 * swing) * iref;
        unit_snk2 = gain_snk2 * (1 + slope_snk2 * swing) * iref;
        unit_snk3 = gain_snk3 * (1 + slope_snk3 * swing) * iref;

        // headroom of each output
        headroom0 = V(vdd, src0);
        headroom1 = V(vdd, src1);
        headroom2 = V(vdd, src2);
        headroom3 = V(vdd, src3);
        level0 = V(snk0, vss);
        level1 = V(snk1, vss);
        level2 = V(snk2, vss);
        level3 = V(snk3, vss);

        // sourced outputs, I_pin = enable * I_unit * (1 + lambda * (headroom - vdd/2))
        I(vdd, src0) <+ enable_src0 * unit_src0
                        * (1 + lambda_src * (headroom0 - supply / 2)) * tanh(headroom0 / vknee);
        I(vdd, src1) <+ enable_src1 * unit_src1
                        * (1 + lambda_src * (headroom1 - supply / 2)) * tanh(headroom1 / vknee);
        I(vdd, src2) <+ enable_src2 * unit_src2
                        * (1 + lambda_src * (headroom2 - supply / 2)) * tanh(headroom2 / vknee);
        I(vdd, src3) <+ enable_src3 * unit_src3
                        * (1 + lambda_src * (headroom3 - supply / 2)) * tanh(headroom3 / vknee);

        // sunk outputs
        I(snk0, vss) <+ enable_snk0 * unit_snk0
                        * (1 + lambda_snk * (level0 - supply / 2)) * tanh(level0 / vknee);
        I(snk1, vss) <+ enable_snk1 * unit_snk1
                        * (1 + lambda_snk * (level1 - supply / 2)) * tanh(level1 / vknee);
        I(snk2, vss) <+ enable_snk2 * unit_snk2
                        * (1 + lambda_snk * (level2 - supply / 2)) * tanh(level2 / vknee);
        I(snk3, vss) <+ enable_snk3 * unit_snk3
                        * (1 + lambda_snk * (level3 - supply / 2)) * tanh(level3 / vknee);

        // A disabled output's unit stays on and dumps its current from vdd to vss,
        // so a disabled sink adds its current to the supply.
        dump = (1 - enable_src0) * unit_src0 + (1 - enable_src1) * unit_src1
               + (1 - enable_src2) * unit_src2 + (1 - enable_src3) * unit_src3
               + (1 - enable_snk0) * unit_snk0 + (1 - enable_snk1) * unit_snk1
               + (1 - enable_snk2) * unit_snk2 + (1 - enable_snk3) * unit_snk3;

        // supply and reference pins
        I(vdd, vss) <+ on * (iq + iq_slope * swing) + (1 - on) * ioff + dump;
        I(vref, vss) <+ V(vref, vss) / rdiv;
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, en, vtune, code0, code1, code2, code3, code4, fdiv);
    inout vdd, vss, en, vtune, code0, code1, code2, code3, code4, fdiv;
    electrical vdd, vss, en, vtune, code0, code1, code2, code3, code4, fdiv;

    // settled carrier at mid-rail tuning, one entry per bank code
    parameter real f_0 = 2.6e+09 from (0:inf);
    parameter real f_1 = 2.59e+09 from (0:inf);
    parameter real f_2 = 2.58e+09 from (0:inf);
    parameter real f_3 = 2.57e+09 from (0:inf);
    parameter real f_4 = 2.56e+09 from (0:inf);
    parameter real f_5 = 2.55e+09 from (0:inf);
    parameter real f_6 = 2.54e+09 from (0:inf);
    parameter real f_7 = 2.53e+09 from (0:inf);
    parameter real f_8 = 2.52e+09 from (0:inf);
    parameter real f_9 = 2.51e+09 from (0:inf);
    parameter real f_10 = 2.5e+09 from (0:inf);
    parameter real f_11 = 2.49e+09 from (0:inf);
    parameter real f_12 = 2.48e+09 from (0:inf);
    parameter real f_13 = 2.47e+09 from (0:inf);
    parameter real f_14 = 2.46e+09 from (0:inf);
    parameter real f_15 = 2.45e+09 from (0:inf);
    parameter real f_16 = 2.44e+09 from (0:inf);
    parameter real f_17 = 2.43e+09 from (0:inf);
    parameter real f_18 = 2.42e+09 from (0:inf);
    parameter real f_19 = 2.41e+09 from (0:inf);
    parameter real f_20 = 2.4e+09 from (0:inf);
    parameter real f_21 = 2.39e+09 from (0:inf);
    parameter real f_22 = 2.38e+09 from (0:inf);
    parameter real f_23 = 2.37e+09 from (0:inf);
    parameter real f_24 = 2.36e+09 from (0:inf);
    parameter real f_25 = 2.35e+09 from (0:inf);
    parameter real f_26 = 2.34e+09 from (0:inf);
    parameter real f_27 = 2.33e+09 from (0:inf);
    parameter real f_28 = 2.32e+09 from (0:inf);
    parameter real f_29 = 2.31e+09 from (0:inf);
    parameter real f_30 = 2.3e+09 from (0:inf);
    parameter real f_31 = 2.29e+09 from (0:inf);

    // relative tuning gain around mid-rail, 1/V
    parameter real gain = 0.05;

    // supply current while enabled
    parameter real idd = 5e-3 from [0:inf);

    // width of the enable's transition
    parameter real en_width = 20e-3 from (0:inf);

    real supply, threshold, enabled, frequency, f_code, phase;
    integer code;

    analog begin
        supply = V(vdd, vss);
        threshold = supply / 2;

        code = 0;
        if (V(code0, vss) > threshold) code = code + 1;
        if (V(code1, vss) > threshold) code = code + 2;
        if (V(code2, vss) > threshold) code = code + 4;
        if (V(code3, vss) > threshold) code = code + 8;
        if (V(code4, vss) > threshold) code = code + 16;

        case (code)
            0: f_code = f_0;
            1: f_code = f_1;
            2: f_code = f_2;
            3: f_code = f_3;
            4: f_code = f_4;
            5: f_code = f_5;
            6: f_code = f_6;
            7: f_code = f_7;
            8: f_code = f_8;
            9: f_code = f_9;
            10: f_code = f_10;
            11: f_code = f_11;
            12: f_code = f_12;
            13: f_code = f_13;
            14: f_code = f_14;
            15: f_code = f_15;
            16: f_code = f_16;
            17: f_code = f_17;
            18: f_code = f_18;
            19: f_code = f_19;
            20: f_code = f_20;
            21: f_code = f_21;
            22: f_code = f_22;
            23: f_code = f_23;
            24: f_code = f_24;
            25: f_code = f_25;
            26: f_code = f_26;
            27: f_code = f_27;
            28: f_code = f_28;
            29: f_code = f_29;
            30: f_code = f_30;
            31: f_code = f_31;
            default: f_code = f_0;
        endcase

        frequency = f_code * (1 + gain * (V(vtune, vss) - threshold));
        enabled = 0.5 * (1 + tanh((V(en, vss) - threshold) / en_width));

        // the phase is a ramp while the code holds, which the trapezoidal
        // rule integrates exactly at any step
        phase = idt(2 * `M_PI * frequency * enabled, 0);

        V(fdiv, vss) <+ threshold * (1 - cos(phase / 16));
        I(vdd, vss) <+ idd * enabled;
    end
endmodule

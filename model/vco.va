// VCO frequency model

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, vtune, code0, code1, code2, freq);
    inout vdd, vss, vtune, code0, code1, code2, freq;
    electrical vdd, vss, vtune, code0, code1, code2, freq;

    // Coil, differential
    parameter real l_tank = 4e-9 from (0:inf);

    // Tank capacitance, differential, less its bank and varactor terms
    parameter real c_fixed = 1e-12 from (0:inf);

    // Bank step of one code
    parameter real c_lsb = 50e-15 from [0:inf);

    // Varactor span, and its step over Vtune
    parameter real c_var = 100e-15 from [0:inf);
    parameter real v_mid = 0.9;
    parameter real v_slope = 0.4 from (0:inf);

    // Accumulation at low Vtune, where the tank's positive peaks pass the n-well
    parameter real c_acc = 0 from [0:inf);
    parameter real v_acc = 0.5;
    parameter real v_acc_slope = 0.1 from (0:inf);

    // Supply term
    parameter real c_supply = 0;
    parameter real vdd_nom = 1.8 from (0:inf);

    // Code inputs
    parameter real v_logic = 0.9 from (0:inf);
    parameter real v_edge = 0.02 from (0:inf);

    real bit0, bit1, bit2, code, c_bank, c_varactor, c_tank, frequency;

    analog begin
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - v_logic) / v_edge));
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - v_logic) / v_edge));
        bit2 = 0.5 * (1 + tanh((V(code2, vss) - v_logic) / v_edge));
        code = bit0 + 2 * bit1 + 4 * bit2;

        c_bank = c_lsb * code;
        c_varactor = c_var * 0.5 * (1 + tanh((V(vtune, vss) - v_mid) / v_slope))
                     + c_acc * 0.5 * (1 - tanh((V(vtune, vss) - v_acc) / v_acc_slope));
        c_tank = c_fixed + c_bank + c_varactor + c_supply * (V(vdd, vss) - vdd_nom);

        frequency = 1 / (`M_TWO_PI * sqrt(l_tank * c_tank));

        // Frequency out as 1 V per GHz
        V(freq, vss) <+ frequency * 1e-9;
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

`define MIX(low, high, bit) ((low) + (bit) * ((high) - (low)))
`define STEP(x) (0.5 * (1.0 + tanh(min(max(x, -40.0), 40.0))))

module channel_model(inp, inn, code0, code1, code2, code3, code4, code5, cal, tot, cmp, vdd, vss);
    inout inp, inn, code0, code1, code2, code3, code4, code5, cal, tot, cmp, vdd, vss;
    electrical inp, inn, code0, code1, code2, code3, code4, code5, cal, tot, cmp, vdd, vss;

    // states, in LSB of current
    electrical front, coupling, node_a, driver;

    parameter real lsb = 280e-9 from (0:inf);
    parameter real i_rest = 12.6e-6;
    parameter real i_cal = 140e-9;
    parameter real i_din = 0.0;
    parameter real mirror = 1.0 from (0:inf);
    parameter real gain = 1.5e-3;
    parameter real tau_front = 1e-9 from (0:inf);
    parameter real tau_coupling = 1e-6 from (0:inf);
    parameter real tau_node_a = 30e-9 from (0:inf);
    parameter real tau_driver = 0.3e-9 from (0:inf);
    parameter real i_soft = 1e-9 from (0:inf);
    parameter real vth = 0.9;
    parameter real v_soft = 0.02 from (0:inf);

    // dac current at each code, sinking at node A
    parameter real dac0 = 0 * 280e-9;
    parameter real dac1 = 1 * 280e-9;
    parameter real dac2 = 2 * 280e-9;
    parameter real dac3 = 3 * 280e-9;
    parameter real dac4 = 4 * 280e-9;
    parameter real dac5 = 5 * 280e-9;
    parameter real dac6 = 6 * 280e-9;
    parameter real dac7 = 7 * 280e-9;
    parameter real dac8 = 8 * 280e-9;
    parameter real dac9 = 9 * 280e-9;
    parameter real dac10 = 10 * 280e-9;
    parameter real dac11 = 11 * 280e-9;
    parameter real dac12 = 12 * 280e-9;
    parameter real dac13 = 13 * 280e-9;
    parameter real dac14 = 14 * 280e-9;
    parameter real dac15 = 15 * 280e-9;
    parameter real dac16 = 16 * 280e-9;
    parameter real dac17 = 17 * 280e-9;
    parameter real dac18 = 18 * 280e-9;
    parameter real dac19 = 19 * 280e-9;
    parameter real dac20 = 20 * 280e-9;
    parameter real dac21 = 21 * 280e-9;
    parameter real dac22 = 22 * 280e-9;
    parameter real dac23 = 23 * 280e-9;
    parameter real dac24 = 24 * 280e-9;
    parameter real dac25 = 25 * 280e-9;
    parameter real dac26 = 26 * 280e-9;
    parameter real dac27 = 27 * 280e-9;
    parameter real dac28 = 28 * 280e-9;
    parameter real dac29 = 29 * 280e-9;
    parameter real dac30 = 30 * 280e-9;
    parameter real dac31 = 31 * 280e-9;
    parameter real dac32 = 32 * 280e-9;
    parameter real dac33 = 33 * 280e-9;
    parameter real dac34 = 34 * 280e-9;
    parameter real dac35 = 35 * 280e-9;
    parameter real dac36 = 36 * 280e-9;
    parameter real dac37 = 37 * 280e-9;
    parameter real dac38 = 38 * 280e-9;
    parameter real dac39 = 39 * 280e-9;
    parameter real dac40 = 40 * 280e-9;
    parameter real dac41 = 41 * 280e-9;
    parameter real dac42 = 42 * 280e-9;
    parameter real dac43 = 43 * 280e-9;
    parameter real dac44 = 44 * 280e-9;
    parameter real dac45 = 45 * 280e-9;
    parameter real dac46 = 46 * 280e-9;
    parameter real dac47 = 47 * 280e-9;
    parameter real dac48 = 48 * 280e-9;
    parameter real dac49 = 49 * 280e-9;
    parameter real dac50 = 50 * 280e-9;
    parameter real dac51 = 51 * 280e-9;
    parameter real dac52 = 52 * 280e-9;
    parameter real dac53 = 53 * 280e-9;
    parameter real dac54 = 54 * 280e-9;
    parameter real dac55 = 55 * 280e-9;
    parameter real dac56 = 56 * 280e-9;
    parameter real dac57 = 57 * 280e-9;
    parameter real dac58 = 58 * 280e-9;
    parameter real dac59 = 59 * 280e-9;
    parameter real dac60 = 60 * 280e-9;
    parameter real dac61 = 61 * 280e-9;
    parameter real dac62 = 62 * 280e-9;
    parameter real dac63 = 63 * 280e-9;

    real bit0, bit1, bit2, bit3, bit4, bit5, calibrating;
    real mix1_0, mix1_1, mix1_2, mix1_3, mix1_4, mix1_5, mix1_6, mix1_7, mix1_8, mix1_9, mix1_10, mix1_11, mix1_12, mix1_13, mix1_14, mix1_15, mix1_16, mix1_17, mix1_18, mix1_19, mix1_20, mix1_21, mix1_22, mix1_23, mix1_24, mix1_25, mix1_26, mix1_27, mix1_28, mix1_29, mix1_30, mix1_31;
    real mix2_0, mix2_1, mix2_2, mix2_3, mix2_4, mix2_5, mix2_6, mix2_7, mix2_8, mix2_9, mix2_10, mix2_11, mix2_12, mix2_13, mix2_14, mix2_15;
    real mix3_0, mix3_1, mix3_2, mix3_3, mix3_4, mix3_5, mix3_6, mix3_7;
    real mix4_0, mix4_1, mix4_2, mix4_3;
    real mix5_0, mix5_1;
    real dac, signal, din, current, soft;

    analog begin
        // code and cal inputs
        bit0 = `STEP((V(code0, vss) - vth) / v_soft);
        bit1 = `STEP((V(code1, vss) - vth) / v_soft);
        bit2 = `STEP((V(code2, vss) - vth) / v_soft);
        bit3 = `STEP((V(code3, vss) - vth) / v_soft);
        bit4 = `STEP((V(code4, vss) - vth) / v_soft);
        bit5 = `STEP((V(code5, vss) - vth) / v_soft);
        calibrating = `STEP((V(cal, vss) - vth) / v_soft);

        // dac table, interpolated between codes by the bits' levels
        mix1_0 = `MIX(dac0, dac1, bit0);
        mix1_1 = `MIX(dac2, dac3, bit0);
        mix1_2 = `MIX(dac4, dac5, bit0);
        mix1_3 = `MIX(dac6, dac7, bit0);
        mix1_4 = `MIX(dac8, dac9, bit0);
        mix1_5 = `MIX(dac10, dac11, bit0);
        mix1_6 = `MIX(dac12, dac13, bit0);
        mix1_7 = `MIX(dac14, dac15, bit0);
        mix1_8 = `MIX(dac16, dac17, bit0);
        mix1_9 = `MIX(dac18, dac19, bit0);
        mix1_10 = `MIX(dac20, dac21, bit0);
        mix1_11 = `MIX(dac22, dac23, bit0);
        mix1_12 = `MIX(dac24, dac25, bit0);
        mix1_13 = `MIX(dac26, dac27, bit0);
        mix1_14 = `MIX(dac28, dac29, bit0);
        mix1_15 = `MIX(dac30, dac31, bit0);
        mix1_16 = `MIX(dac32, dac33, bit0);
        mix1_17 = `MIX(dac34, dac35, bit0);
        mix1_18 = `MIX(dac36, dac37, bit0);
        mix1_19 = `MIX(dac38, dac39, bit0);
        mix1_20 = `MIX(dac40, dac41, bit0);
        mix1_21 = `MIX(dac42, dac43, bit0);
        mix1_22 = `MIX(dac44, dac45, bit0);
        mix1_23 = `MIX(dac46, dac47, bit0);
        mix1_24 = `MIX(dac48, dac49, bit0);
        mix1_25 = `MIX(dac50, dac51, bit0);
        mix1_26 = `MIX(dac52, dac53, bit0);
        mix1_27 = `MIX(dac54, dac55, bit0);
        mix1_28 = `MIX(dac56, dac57, bit0);
        mix1_29 = `MIX(dac58, dac59, bit0);
        mix1_30 = `MIX(dac60, dac61, bit0);
        mix1_31 = `MIX(dac62, dac63, bit0);
        mix2_0 = `MIX(mix1_0, mix1_1, bit1);
        mix2_1 = `MIX(mix1_2, mix1_3, bit1);
        mix2_2 = `MIX(mix1_4, mix1_5, bit1);
        mix2_3 = `MIX(mix1_6, mix1_7, bit1);
        mix2_4 = `MIX(mix1_8, mix1_9, bit1);
        mix2_5 = `MIX(mix1_10, mix1_11, bit1);
        mix2_6 = `MIX(mix1_12, mix1_13, bit1);
        mix2_7 = `MIX(mix1_14, mix1_15, bit1);
        mix2_8 = `MIX(mix1_16, mix1_17, bit1);
        mix2_9 = `MIX(mix1_18, mix1_19, bit1);
        mix2_10 = `MIX(mix1_20, mix1_21, bit1);
        mix2_11 = `MIX(mix1_22, mix1_23, bit1);
        mix2_12 = `MIX(mix1_24, mix1_25, bit1);
        mix2_13 = `MIX(mix1_26, mix1_27, bit1);
        mix2_14 = `MIX(mix1_28, mix1_29, bit1);
        mix2_15 = `MIX(mix1_30, mix1_31, bit1);
        mix3_0 = `MIX(mix2_0, mix2_1, bit2);
        mix3_1 = `MIX(mix2_2, mix2_3, bit2);
        mix3_2 = `MIX(mix2_4, mix2_5, bit2);
        mix3_3 = `MIX(mix2_6, mix2_7, bit2);
        mix3_4 = `MIX(mix2_8, mix2_9, bit2);
        mix3_5 = `MIX(mix2_10, mix2_11, bit2);
        mix3_6 = `MIX(mix2_12, mix2_13, bit2);
        mix3_7 = `MIX(mix2_14, mix2_15, bit2);
        mix4_0 = `MIX(mix3_0, mix3_1, bit3);
        mix4_1 = `MIX(mix3_2, mix3_3, bit3);
        mix4_2 = `MIX(mix3_4, mix3_5, bit3);
        mix4_3 = `MIX(mix3_6, mix3_7, bit3);
        mix5_0 = `MIX(mix4_0, mix4_1, bit4);
        mix5_1 = `MIX(mix4_2, mix4_3, bit4);
        dac = `MIX(mix5_0, mix5_1, bit5);

        // front end, a negative pulse at inp drives current into din
        signal = gain * (V(inn) - V(inp)) / lsb;
        I(front) <+ V(front) - signal;
        I(front) <+ ddt(tau_front * V(front));
        I(coupling) <+ V(coupling) - V(front);
        I(coupling) <+ ddt(tau_coupling * V(coupling));
        din = V(front) - V(coupling) + i_din / lsb;

        // node a
        current = (i_rest - dac + calibrating * i_cal) / lsb - mirror * din;
        I(node_a) <+ V(node_a) - current;
        I(node_a) <+ ddt(tau_node_a * V(node_a));
        soft = i_soft / lsb;
        V(cmp, vss) <+ V(vdd, vss) * `STEP(V(node_a) / soft);

        // driver, held low while calibrating
        I(driver) <+ V(driver) - `STEP(-V(node_a) / soft);
        I(driver) <+ ddt(tau_driver * V(driver));
        V(tot, vss) <+ V(vdd, vss) * V(driver) * (1.0 - calibrating);
    end
endmodule

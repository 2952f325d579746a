// cuarta: behavioural model of the reference macro, fitted per corner from transistor runs

`include "constants.vams"
`include "disciplines.vams"

module cuarta(VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RANGE, VREF, IREF);
    inout VDD, VSS, VREF, IREF;
    input EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RANGE;
    electrical VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RANGE, VREF, IREF;

    // wake-up states of VREF and IREF, 0 asleep and 1 awake
    electrical wake_vref, wake_iref;

    // VREF(T, VDD) around 27 C and 1.8 V
    parameter real vref0 = 0.91 from (0:inf);
    parameter real vref_t1 = 0.0;
    parameter real vref_t2 = 0.0;
    parameter real vref_vdd = 0.0;

    // IREF at code 16 in each range, its temperature and supply terms
    parameter real iref0_low = 1e-6 from (0:inf);
    parameter real iref_t1_low = 0.0;
    parameter real iref_t2_low = 0.0;
    parameter real iref_vdd_low = 0.0;
    parameter real iref0_high = 4e-6 from (0:inf);
    parameter real iref_t1_high = 0.0;
    parameter real iref_t2_high = 0.0;
    parameter real iref_vdd_high = 0.0;

    // trim weights as fractions of the code 16 current: base, then one a bit
    parameter real base_low = 0.7778;
    parameter real bit0_low = 0.01389;
    parameter real bit1_low = 0.02778;
    parameter real bit2_low = 0.05556;
    parameter real bit3_low = 0.1111;
    parameter real bit4_low = 0.2222;
    parameter real base_high = 0.7778;
    parameter real bit0_high = 0.01389;
    parameter real bit1_high = 0.02778;
    parameter real bit2_high = 0.05556;
    parameter real bit3_high = 0.1111;
    parameter real bit4_high = 0.2222;

    // wake-up time constants at 1.8 V and their supply terms, then the supply currents
    parameter real tau_vref = 4e-6 from (0:inf);
    parameter real tau_vref_v1 = 0.0;
    parameter real tau_vref_v2 = 0.0;
    parameter real tau_iref = 4e-6 from (0:inf);
    parameter real tau_iref_v1 = 0.0;
    parameter real tau_iref_v2 = 0.0;
    parameter real iq_low = 18e-6 from [0:inf);
    parameter real iq_high = 19e-6 from [0:inf);
    parameter real i_down = 3e-9 from [0:inf);

    // pins and outputs
    parameter real tnom = 27.0;
    parameter real vdd_nom = 1.8;
    parameter real vdd_min = 1.2 from (0:inf);
    parameter real v_logic = 0.03 from (0:inf);
    parameter real r_vref = 1e3 from (0:inf);
    parameter real v_compliance = 0.1 from (0:inf);

    real supply, dt, dv, awake, range_high, code_low, code_high, wake_tau_vref, wake_tau_iref;
    real vref_set, iref_low, iref_high, iref_set;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        supply = V(VDD, VSS);
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = supply - vdd_nom;

        // pins read against half the supply, and the macro asleep below vdd_min
        awake = level(V(EN, VSS), 0.5 * supply, v_logic) * level(supply, vdd_min, v_logic);
        range_high = level(V(RANGE, VSS), 0.5 * supply, v_logic);
        code_low = base_low + bit4_low * level(V(TRIM4, VSS), 0.5 * supply, v_logic)
            + bit3_low * level(V(TRIM3, VSS), 0.5 * supply, v_logic)
            + bit2_low * level(V(TRIM2, VSS), 0.5 * supply, v_logic)
            + bit1_low * level(V(TRIM1, VSS), 0.5 * supply, v_logic)
            + bit0_low * level(V(TRIM0, VSS), 0.5 * supply, v_logic);
        code_high = base_high + bit4_high * level(V(TRIM4, VSS), 0.5 * supply, v_logic)
            + bit3_high * level(V(TRIM3, VSS), 0.5 * supply, v_logic)
            + bit2_high * level(V(TRIM2, VSS), 0.5 * supply, v_logic)
            + bit1_high * level(V(TRIM1, VSS), 0.5 * supply, v_logic)
            + bit0_high * level(V(TRIM0, VSS), 0.5 * supply, v_logic);

        // wake-up, first order from EN both ways, tau = tau0 exp(v1 dV + v2 dV^2)
        wake_tau_vref = tau_vref * exp(tau_vref_v1 * dv + tau_vref_v2 * dv * dv);
        wake_tau_iref = tau_iref * exp(tau_iref_v1 * dv + tau_iref_v2 * dv * dv);
        I(wake_vref) <+ V(wake_vref) - awake;
        I(wake_vref) <+ wake_tau_vref * ddt(V(wake_vref));
        I(wake_iref) <+ V(wake_iref) - awake;
        I(wake_iref) <+ wake_tau_iref * ddt(V(wake_iref));

        // VREF(T, VDD)
        vref_set = vref0 + vref_t1 * dt + vref_t2 * dt * dt + vref_vdd * dv;
        I(VREF, VSS) <+ (V(VREF, VSS) - V(wake_vref) * vref_set) / r_vref;

        // IREF(T, code, range), sourced from VDD while the output has headroom
        iref_low = iref0_low * (1 + iref_t1_low * dt + iref_t2_low * dt * dt + iref_vdd_low * dv) * code_low;
        iref_high = iref0_high * (1 + iref_t1_high * dt + iref_t2_high * dt * dt + iref_vdd_high * dv) * code_high;
        iref_set = (1 - range_high) * iref_low + range_high * iref_high;
        I(VDD, IREF) <+ V(wake_iref) * iref_set * tanh(V(VDD, IREF) / v_compliance);

        // supply current less IREF, asleep and awake
        I(VDD, VSS) <+ (1 - V(wake_vref)) * i_down + V(wake_vref) * ((1 - range_high) * iq_low + range_high * iq_high);
    end
endmodule

// Kapseg behavioural model: VREF against temperature, supply and trim, with the wake-up as a
// continuous response to EN. Written without events: the comparators' hysteresis is a static band
// in temperature, and READY is a level of a clock-counting ramp. kapseg/model.py fits every
// parameter from block runs at one corner and writes them as instance parameters.

`include "constants.vams"
`include "disciplines.vams"

module kapseg(AVDD, DVDD, VSS, EN, CLK, TRIM0, TRIM1, TRIM2, TRIM3, VREF, READY);
    inout AVDD, DVDD, VSS, EN, CLK, TRIM0, TRIM1, TRIM2, TRIM3, VREF, READY;
    electrical AVDD, DVDD, VSS, EN, CLK, TRIM0, TRIM1, TRIM2, TRIM3, VREF, READY;
    electrical core, out, count;

    // Q1's unit npn: V_BE on A
    parameter real tnom = 300.15;
    parameter real vg0 = 1.17;
    parameter real vbe0 = 0.64;
    parameter real xti = 3.0;
    parameter real npn_ratio = 8.0;

    // the OTA's offset as B sees it, V(B) - V(A)
    parameter real os0 = 0.0;
    parameter real os2 = 0.0;

    // the voltage across R1, dV_BE of the 1:8 pair and what the loop adds to it
    parameter real ptat_n = 1.0;
    parameter real ptat_offset = 0.0;
    parameter real ptat_bow = 0.0;

    // core: VREF = gain_vbe V(B) + gain_ptat V(R1) (R1 at the fitted code / R1) + offset, and its supply
    // term, a parabola in AVDD about the corner's supply
    parameter real gain_vbe = 0.9;
    parameter real gain_ptat = 6.0;
    parameter real offset = 0.0;
    parameter real code_fit = 8.0;
    parameter real trim_step = 0.013;
    parameter real vdd_fit = 3.3;
    parameter real line = 0.0;
    parameter real line2 = 0.0;

    // RC, the ladder's correction resistor
    parameter real rc0 = 40e3;
    parameter real rc_tc1 = 0.0;
    parameter real rc_tc2 = 0.0;

    // units: current = max(0, gp V(R1) R1fit/R1 - gc V(B)) for a hot unit, its negative for a cold one
    parameter real gp1 = 0.0, gc1 = 0.0, gp2 = 0.0, gc2 = 0.0, gp3 = 0.0, gc3 = 0.0;
    parameter real gp4 = 0.0, gc4 = 0.0, gp5 = 0.0, gc5 = 0.0, gp6 = 0.0, gc6 = 0.0;

    // comparators: C_k falls at tup_k as the die warms and rises at tdown_k as it cools (degC)
    parameter real tdown1 = -29.5, tup1 = -26.5, tdown2 = -15.5, tup2 = -12.5, tdown3 = 2.5, tup3 = 5.5;
    parameter real tdown4 = 85.5, tup4 = 88.5, tdown5 = 100.5, tup5 = 103.5, tdown6 = 113.5, tup6 = 116.5;

    // wake-up: the core's delay and the output's settling, READY's count of 1 MHz cycles
    parameter real tau_core = 2e-6;
    parameter real tau_out = 1.5e-6;
    parameter real tau_off = 5e-6;
    parameter real t_core_ok = 3e-6;
    parameter real ready_cycles = 38;
    parameter real clock_period = 1e-6;

    real t, vt, vbe, vb, vptat, r1, rc, code, en, vref_dc, ramp_rate, ready_level;
    real i1, i2, i3, i4, i5, i6, e1, e2, e3, e4, e5, e6, tc;

    // a logic level as 0 or 1, smooth over 20 mV around half of DVDD
    analog function real level;
        input v, vdd;
        real v, vdd;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / 0.02));
    endfunction

    // share of a band from low to high, 0 below and 1 above
    analog function real band;
        input x, low, high;
        real x, low, high;
        band = min(max((x - low) / max(high - low, 1e-3), 0.0), 1.0);
    endfunction

    analog begin
        t = $temperature;
        tc = t - `P_CELSIUS0;
        vt = `P_K * t / `P_Q;

        // V_BE, the B branch and the voltage across R1
        vbe = vg0 - (vg0 - vbe0) * t / tnom - xti * vt * ln(t / tnom);
        vb = vbe + os0 + os2 * (t - tnom) * (t - tnom);
        vptat = ptat_n * vt * ln(npn_ratio) + ptat_offset + ptat_bow * (t - tnom) * (t - tnom);

        // R1 and its trim, against R1 at the fitted code
        code = level(V(TRIM0, VSS), V(DVDD, VSS)) + 2 * level(V(TRIM1, VSS), V(DVDD, VSS))
             + 4 * level(V(TRIM2, VSS), V(DVDD, VSS)) + 8 * level(V(TRIM3, VSS), V(DVDD, VSS));
        r1 = 1 - trim_step * (code - code_fit);

        // core and ladder with every unit off: the mirror's two output units carry both branch currents
        vref_dc = gain_vbe * vb + gain_ptat * vptat / r1 + offset
                + line * (V(AVDD, VSS) - vdd_fit) + line2 * (V(AVDD, VSS) - vdd_fit) * (V(AVDD, VSS) - vdd_fit);

        // unit currents into RC, each zero on its own side of its zero
        rc = rc0 * (1 + rc_tc1 * (t - tnom) + rc_tc2 * (t - tnom) * (t - tnom));
        i1 = max(gc1 * vb - gp1 * vptat / r1, 0.0);
        i2 = max(gc2 * vb - gp2 * vptat / r1, 0.0);
        i3 = max(gc3 * vb - gp3 * vptat / r1, 0.0);
        i4 = max(gp4 * vptat / r1 - gc4 * vb, 0.0);
        i5 = max(gp5 * vptat / r1 - gc5 * vb, 0.0);
        i6 = max(gp6 * vptat / r1 - gc6 * vb, 0.0);

        // enables from the comparator bands: cold units below, hot units above their threshold
        e1 = 1 - band(tc, tdown1, tup1);
        e2 = 1 - band(tc, tdown2, tup2);
        e3 = 1 - band(tc, tdown3, tup3);
        e4 = band(tc, tdown4, tup4);
        e5 = band(tc, tdown5, tup5);
        e6 = band(tc, tdown6, tup6);
        vref_dc = vref_dc + rc * (e1 * i1 + e2 * i2 + e3 * i3 + e4 * i4 + e5 * i5 + e6 * i6);

        // wake-up: the core follows EN, the output follows the core, both with 1 V full scale
        en = level(V(EN, VSS), V(DVDD, VSS));
        I(core) <+ (V(core) - en) / (en > 0.5 ? tau_core : tau_off);
        I(core) <+ ddt(V(core));
        I(out) <+ (V(out) - V(core)) / (en > 0.5 ? tau_out : tau_off);
        I(out) <+ ddt(V(out));
        V(VREF, VSS) <+ vref_dc * V(out);

        // READY's count: a ramp that reaches 1 V ready_cycles after core_ok and stops at 1.1 V, held at
        // 0 V while EN is low; the stop is a steep return, so the DC point is defined
        ramp_rate = 1 / (t_core_ok + ready_cycles * clock_period);
        I(count) <+ -en * min(ramp_rate, (1.1 - V(count)) / 10e-9) + (1 - en) * V(count) / 10e-9;
        I(count) <+ ddt(V(count)) + 1e-9 * V(count);
        ready_level = 0.5 * (1 + tanh((V(count) - 1) / 0.005));
        V(READY, VSS) <+ V(DVDD, VSS) * ready_level;

        // inputs draw nothing; CLK sets no figure here
        I(CLK, VSS) <+ 0;
    end
endmodule

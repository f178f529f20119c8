// ------------------------------------------------------------------------------
// mambra.va  behavioural model of the 0.700 V bandgap reference
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// One pole-zero section of the supply network, driven by y and replacing it:
//   y_out = y_in (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2)
// w holds the denominator's state and x = tau dw/dt its scaled rate, so both
// stay near the size of y whatever the section's frequencies.
`define SECTION(w, x, n1, n2, d1, d2) \
    tau = (d2 > 0) ? sqrt(d2) : d1; \
    I(w) <+ V(w) + d1 / tau * V(x) + d2 / tau * ddt(V(x)) - y; \
    I(x) <+ V(x) - tau * ddt(V(w)); \
    y = V(w) + n1 / tau * V(x) + n2 / tau * ddt(V(x));

module mambra(vdd, vss, trim0, trim1, trim2, trim3, trim4, slope0, slope1, slope2, vref);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, slope0, slope1, slope2, vref;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, slope0, slope1, slope2, vref;
    electrical nout;
    electrical lw1, lx1, lw2, lx2, lw3, lx3, lw4, lx4;
    electrical cw1, cx1, cw2, cx2, cw3, cx3;
    electrical bw1, bx1, bw2, bx2, bw3, bx3;

    // DC: PTAT and CTAT currents on R3 + R4, and the PWL current on R4
    parameter real tref = 27.0;                              // C, where dvbe0 and vbe0 hold
    parameter real ptat_gain = 1.873016 from (0:inf);        // (R3 + R4) / R1
    parameter real ptat_base = 59.0 from [0:inf);            // units of the PTAT copy at code 0
    parameter real ptat_units = 75.0 from (0:inf);           // units of IP
    parameter real dvbe0 = 0.1094 from (0:inf);              // V, dVBE at tref
    parameter real dvbe_tc = 0.3799e-3;                      // V/K
    parameter real dvbe_tc2 = 4.08e-8;                       // V/K^2
    parameter real ctat_gain = 0.666667 from (0:inf);        // (R3 + R4) / R2
    parameter real vbe0 = 0.7407 from (0:inf);               // V, VBE1 at tref
    parameter real vg0 = 1.015 from (0:inf);                 // V, extrapolated bandgap of VBE1
    parameter real xti = 1.83;                               // curvature exponent of VBE1
    parameter real pwl_tbreak = 39.7;                        // C
    parameter real pwl_slope = 1.0e-5;                       // V/K on R4 well above the breakpoint
    parameter real pwl_width = 2.04 from (0:inf);            // K, smoothness of the turn-on

    // bias current and rail that the chip gives the core, against the 2 uA and
    // 1.25 V of the core-alone runs, and the core's sensitivity to each
    parameter real iota_ref = 2e-6 from (0:inf);             // A
    parameter real iota0 = 2e-6;                             // A at tref
    parameter real iota_tc = 0.0;                            // A/K
    parameter real iota_tc2 = 0.0;                           // A/K^2
    parameter real kiota0 = 0.0;                             // V/A at tref
    parameter real kiota_tc = 0.0;                           // V/A/K
    parameter real kiota_tc2 = 0.0;                          // V/A/K^2
    parameter real vreg_ref = 1.25 from (0:inf);             // V
    parameter real vreg0 = 1.25;                             // V at tref
    parameter real vreg_tc = 0.0;                            // V/K
    parameter real vreg_tc2 = 0.0;                           // V/K^2
    parameter real krail = 0.0;                              // V/V

    // trim and slope pins, 1.2 V CMOS levels
    parameter real trim_vth = 0.6;                           // V
    parameter real trim_width = 0.02 from (0:inf);           // V

    // output: R3 + R4, then the post-filter R5 and C5 to vref
    parameter real r_core = 109.4e3 from (0:inf);            // Ohm
    parameter real r_filt = 500e3 from (0:inf);              // Ohm
    parameter real c_filt = 10e-12 from [0:inf);             // F

    // supply: line_reg is VREF over VDD at DC; four sections of the pre-regulator
    // (VDD to VREG) and three of the core (VREG to the source behind R3 + R4),
    // each unity at DC; n1 and d1 in s, n2 and d2 in s^2
    parameter real vdd_nom = 3.3;                            // V, supply where VREF is the DC value
    parameter real line_reg = -1.274e-8;                     // V/V
    parameter real ldo1_n1 = 5.488e-3;
    parameter real ldo1_n2 = -4.961e-9;
    parameter real ldo1_d1 = 2.594e-5 from (0:inf);
    parameter real ldo1_d2 = 6.376e-11 from [0:inf);
    parameter real ldo2_n1 = 3.259e-6;
    parameter real ldo2_n2 = 2.740e-12;
    parameter real ldo2_d1 = 1.048e-6 from (0:inf);
    parameter real ldo2_d2 = 6.779e-13 from [0:inf);
    parameter real ldo3_n1 = -3.587e-7;
    parameter real ldo3_n2 = 1.894e-14;
    parameter real ldo3_d1 = 3.263e-7 from (0:inf);
    parameter real ldo3_d2 = 3.707e-14 from [0:inf);
    parameter real ldo4_n1 = -4.958e-8;
    parameter real ldo4_n2 = 2.065e-16;
    parameter real ldo4_d1 = 1.609e-8 from (0:inf);
    parameter real ldo4_d2 = 1.266e-15 from [0:inf);
    parameter real core1_n1 = 9.985e-4;
    parameter real core1_n2 = 3.932e-8;
    parameter real core1_d1 = 4.110e-5 from (0:inf);
    parameter real core1_d2 = 2.598e-12 from [0:inf);
    parameter real core2_n1 = -1.213e-6;
    parameter real core2_n2 = -4.072e-14;
    parameter real core2_d1 = 8.843e-7 from (0:inf);
    parameter real core2_d2 = 4.199e-13 from [0:inf);
    parameter real core3_n1 = 2.624e-7;
    parameter real core3_n2 = 2.621e-14;
    parameter real core3_d1 = 4.265e-7 from (0:inf);
    parameter real core3_d2 = 5.113e-14 from [0:inf);

    // supply ripple on the core's bias current: bias_reg is its share of VREF
    // over VDD at DC, and three sections shape it
    parameter real bias_reg = 0.0;                           // V/V
    parameter real bias1_n1 = 0.0;
    parameter real bias1_n2 = 0.0;
    parameter real bias1_d1 = 1e-6 from (0:inf);
    parameter real bias1_d2 = 0.0 from [0:inf);
    parameter real bias2_n1 = 0.0;
    parameter real bias2_n2 = 0.0;
    parameter real bias2_d1 = 1e-6 from (0:inf);
    parameter real bias2_d2 = 0.0 from [0:inf);
    parameter real bias3_n1 = 0.0;
    parameter real bias3_n2 = 0.0;
    parameter real bias3_d1 = 1e-6 from (0:inf);
    parameter real bias3_d2 = 0.0 from [0:inf);

    // level of a CMOS input: a logistic step of the given width at the threshold
    analog function real logic;
        input v, vth, width;
        real v, vth, width;
        logic = 0.5 * (1 + tanh((v - vth) / (2 * width)));
    endfunction

    real tk, t0, vt, code, slope, share, dvbe, vptat, vbe, vctat, xpwl, vpwl, vdc;
    real dt, iota, kiota, vreg, vbias;
    real y, tau, ymain;

    analog begin
        tk = $temperature;
        t0 = tref + `P_CELSIUS0;
        vt = `P_K * tk / `P_Q;

        // trim code from the pins, trim4 the most significant
        code = logic(V(trim0, vss), trim_vth, trim_width)
             + logic(V(trim1, vss), trim_vth, trim_width) * 2
             + logic(V(trim2, vss), trim_vth, trim_width) * 4
             + logic(V(trim3, vss), trim_vth, trim_width) * 8
             + logic(V(trim4, vss), trim_vth, trim_width) * 16;

        // PWL copy ratio k from the slope pins, k = 1 at slope code 2
        slope = logic(V(slope0, vss), trim_vth, trim_width)
              + logic(V(slope1, vss), trim_vth, trim_width) * 2
              + logic(V(slope2, vss), trim_vth, trim_width) * 4;

        // PTAT: dVBE over R1, copied at (ptat_base + code) of ptat_units, on R3 + R4
        share = (ptat_base + code) / ptat_units;
        dvbe = dvbe0 + dvbe_tc * (tk - t0) + dvbe_tc2 * (tk - t0) * (tk - t0);
        vptat = ptat_gain * dvbe * share;

        // CTAT: VBE1 over R2 on R3 + R4, with the curvature of VBE
        vbe = vg0 - (vg0 - vbe0) * tk / t0 - xti * vt * ln(tk / t0);
        vctat = ctat_gain * vbe;

        // PWL: R4 times a current that turns on smoothly above pwl_tbreak (softplus),
        // copied k = slope / 2 times
        xpwl = (tk - `P_CELSIUS0 - pwl_tbreak) / pwl_width;
        if (xpwl > 0)
            vpwl = pwl_slope * pwl_width * (xpwl + ln(1 + exp(-xpwl)));
        else
            vpwl = pwl_slope * pwl_width * ln(1 + exp(xpwl));
        vpwl = vpwl * slope / 2;

        // bias current and rail of the chip against those of the core-alone runs
        dt = tk - t0;
        iota = iota0 + iota_tc * dt + iota_tc2 * dt * dt;
        kiota = kiota0 + kiota_tc * dt + kiota_tc2 * dt * dt;
        vreg = vreg0 + vreg_tc * dt + vreg_tc2 * dt * dt;
        vbias = kiota * (iota - iota_ref) + krail * (vreg - vreg_ref);

        vdc = vptat + vctat + vpwl + vbias;

        // supply ripple through the pre-regulator and the core
        y = V(vdd, vss) - vdd_nom;
        `SECTION(lw1, lx1, ldo1_n1, ldo1_n2, ldo1_d1, ldo1_d2)
        `SECTION(lw2, lx2, ldo2_n1, ldo2_n2, ldo2_d1, ldo2_d2)
        `SECTION(lw3, lx3, ldo3_n1, ldo3_n2, ldo3_d1, ldo3_d2)
        `SECTION(lw4, lx4, ldo4_n1, ldo4_n2, ldo4_d1, ldo4_d2)
        `SECTION(cw1, cx1, core1_n1, core1_n2, core1_d1, core1_d2)
        `SECTION(cw2, cx2, core2_n1, core2_n2, core2_d1, core2_d2)
        `SECTION(cw3, cx3, core3_n1, core3_n2, core3_d1, core3_d2)
        ymain = y;

        // supply ripple through the bias current into the core
        y = V(vdd, vss) - vdd_nom;
        `SECTION(bw1, bx1, bias1_n1, bias1_n2, bias1_d1, bias1_d2)
        `SECTION(bw2, bx2, bias2_n1, bias2_n2, bias2_d1, bias2_d2)
        `SECTION(bw3, bx3, bias3_n1, bias3_n2, bias3_d1, bias3_d2)

        // the core's source behind R3 + R4, then R5 and C5 to vref
        I(nout, vss) <+ (V(nout, vss) - vdc - line_reg * ymain - bias_reg * y) / r_core;
        I(nout, vref) <+ V(nout, vref) / r_filt;
        I(vref, vss) <+ c_filt * ddt(V(vref, vss));
    end
endmodule

..
   ----------------------------------------------------------------------------
   design_notes.rst  core ratios and block sizing from the first runs
   ----------------------------------------------------------------------------

==========================
Mambra design notes
==========================

1 Core ratios from the npn pair
===============================

The core ratios were computed from a simulation of the npn13G2 pair rather
than from the model card. Q1 runs at eight times the current of the Q2 group,
so that dVBE = VT ln 64 and the share of the npn emitter-area spread in VREF
is about half of a 1:1 bias. The npn_pair bench biases Q1 at 16 uA and the
eight Q2 devices at 2 uA from ideal sources and sweeps the temperature from
-40 to 125 C. The slopes are the chords from -40 to 125 C. Its output at the
three corners is kept in ``doc/records/npn_pair.txt``, made by
``make npn-pair`` (configuration signoff/mambra.toml, bench npn_pair).

The results of that run are listed in the next table.

========================  ==========  ==========  ==========
Figure                    tt          ss_cold     ff_hot
========================  ==========  ==========  ==========
VBE1 at 27 C (V)          0.73933     0.74740     0.73311
VBE1 at -40 C (V)         0.81388     0.82013     0.80905
VBE1 at 125 C (V)         0.62164     0.63244     0.61332
dVBE at 27 C (mV)         110.68      110.81      110.55
VBE1 slope (mV/K)         -1.1651     -1.1375     -1.1863
dVBE slope (mV/K)         0.38714     0.38703     0.38728
========================  ==========  ==========  ==========

dVBE is 3 mV above VT ln 64, from the series resistance of Q1 at 16 uA. The
resistor temperature coefficient (170 ppm/K on rppd) is common to R1, R2 and
R3 + R4, so it cancels in VREF to first order.

1.1 Resistor and mirror ratios
------------------------------

VREF is (R3 + R4)/R1 dVBE plus (R3 + R4)/R2 VBE1, so only the unit counts of
the resistors set it. From the whole circuit at tt the PTAT share grows by
3.53e-3 of itself per kelvin and the CTAT share falls by 1.62e-3 of itself,
so a flat VREF of 0.700 V needs a PTAT share of about 0.21 to 0.22 V. The counts were
first set from the npn run and then corrected from two trim runs at tt (design
failures, 2.4). Every resistor is built from one rppd unit of 1/10.5 um,
2.78 kOhm with the heads of the kit's model. The values in the schematic are
listed in the next table.

===============  ===================================  ==============================
Quantity         Value                                Reason
===============  ===================================  ==============================
R1               21 units in series, 58.5 kOhm        IP = dVBE / R1 = 1.89 uA
R2               59 units, 164 kOhm                   IC = VBE1 / R2 = 4.5 uA
R3               39 units, 108.6 kOhm                 VREF = 0.700 V at code 16
R4               3 units in parallel, 0.93 kOhm       PWL lift, trimmed slope near zero
M2               75 fingers of 0.5 / 6 um             one finger is one trim unit
M1               600 fingers of 0.5 / 6 um            8 IP into Q1, same finger as M2
M4               59 fingers                           fixed copy (N - 16) / N of IP
DAC units        1, 2, 4, 8, 16 fingers               step IP / N, N = 75
M6 : M2          38 : 75                              about IP / 2 into M7
M8 : M7          50 : 23                              alpha, breakpoint near 40 C
M3, M5           40 fingers of 2 / 12 um              CTAT copies, 960 um2 each
M9 : M3          20 : 40                              IC / 2 into the PWL node
===============  ===================================  ==============================

R4 also sets the slope that the trim leaves. Once the trim has set the PTAT
weight at 27 C, the slope follows the CTAT share alone, and a change of it by
Delta at 27 C moves the slope by about Delta / 156 K. With four units (0.70
kOhm) every corner was left tilted upward by about 8 uV/K; three units raise
R3 + R4 by 0.21%, which the trim turns into the missing CTAT weight (design
failures, 2.10). An R2 unit (1.7% of IC, about 53 uV/K) is too coarse for it.

The PTAT share of VREF is (R3 + R4) IP, about 0.207 V at code 16, so the unit
N = 75 gives a step of 2.73 mV at tt (dac bench) and a range of -43.7 to
+41.0 mV around code 16.

1.2 PWL breakpoint
------------------

The PWL branch compares alpha IP from M8 with IC / 2 from M9, with M6 feeding
38/75 of IP into the M7 diode. M7c, a diode stacked on M7, biases the cascode
M8c, so M8's drain follows M7's drain at every corner. IC / IP falls by about
0.5% per kelvin, so the breakpoint moves by about 2 C per 1% of alpha. The
trim bench prints the temperature at which the injected current passes 10 nA
as t_break_c: 37.9 C at tt, 41.2 C at ss_cold and 36.2 C at ff_hot, with a
sigma of about 4.5 C over the mismatch samples.

2 Bias and pre-regulator
========================

The beta multiplier runs at 1 uA a branch on long sg13_hv devices with
cascoded mirrors. vref_ldo is VBE of one npn13G2 plus a 680 um rppd resistor
at a copy of that current, about 1.0 V, and it is filtered by 3080 um of rppd
and 5 pF of cap_cmim. The pre-regulator divides VREG by five resistors of
122 kOhm and takes 0.8 of it, so VREG settles at 1.205 to 1.323 V over the
corners and temperatures (rail bench).

bias_ok holds the pre-regulator off until two conditions are true: the
multiplier's sensed current is above half its final value, and VDD has passed
about 2.1 to 2.2 V, set by a divider compared against the reference node. The
supply condition gives the folded-cascode input pair its headroom before the
pass device is released. While bias_ok holds, vref_ldo is held at ground, so
the pre-regulator starts behind the filtered reference once released.

3 Supply current
================

The startup bench takes the supply current from the end of its transient. At
tt it is 53.5 uA, against the 55 uA of the revised plan and the
specification's 90 uA. Q1's branch at eight times IP accounts for most of
the rise from the first circuit's 38.7 uA.
It is 42.1 uA at ss_cold and 73.3 uA at ff_hot.

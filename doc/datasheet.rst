=======================================
Mambra 0.700 V bandgap reference macro
=======================================

1 Description
=============

Mambra is a 0.700 V bandgap reference hard macro for a power-management chip
on IHP SG13G2. It runs from a shared 2.7 to 3.6 V rail over -40 to 125 C and
drives MOS gates only. A supply-independent beta multiplier biases a 1.25 V
pre-regulator, and the pre-regulator supplies a Banba current-mode core. The
core sums a PTAT current and a CTAT current in R3 + R4, adds a piecewise-linear
(PWL) current at the R3/R4 tap above about 40 C, and filters the result with
500 kOhm and 10 pF. A 5-bit trim of the PTAT weighting sets VREF to 0.700 V
in steps of about 2.73 mV, and a 3-bit slope code sets the size of the PWL
current, trimmed at a hot insertion.

The blocks are connected as shown below.

.. code-block:: text

   vdd --+--> mambra_bias --iota, vref_ldo, vbp, bias_ok--+
         |                                                |
         +--> mambra_ldo <--------------------------------+
                  | vreg (1.25 V)
                  v
              mambra_core --> vref (0.700 V)
                ^       ^
      trim4..trim0     slope2..slope0

Every figure below names the run that made it and its netlist: the core is
simulated as drawn and extracted (Magic, wiring capacitance, parallel fingers
merged), and the bias and the pre-regulator are schematics. Model figures
come from the Verilog-A model.

2 Pins
======

The pins are listed in the next table.

==============  =========  ===============================  ==========================================
Pin             Direction  Level                            Function
==============  =========  ===============================  ==========================================
vdd             supply     2.7 to 3.6 V                     shared rail, carries switching ripple
vss             ground     0 V                              substrate and return
trim4..trim0    input      1.2 V CMOS, 1.08 to 1.32 V high  PTAT weighting, binary, trim4 the MSB
slope2..slope0  input      1.2 V CMOS, 1.08 to 1.32 V high  PWL copy ratio k = code / 2, slope2 the MSB
vref            output     0.700 V                          reference, about 609 kOhm source resistance
==============  =========  ===============================  ==========================================

3 Operating conditions
======================

The conditions under which the characteristics hold are given in the next
table.

=========================  ==================  ====================================
Condition                  Range               Note
=========================  ==================  ====================================
Supply vdd                 2.7 to 3.6 V
Temperature                -40 to 125 C        junction
trim and slope pins, high  1.08 to 1.32 V      static; read by buffers on VREG
trim and slope pins, low   0 V
Load on vref               MOS gates, 2 pF     no DC load
=========================  ==================  ====================================

Absolute maximum ratings are not established in this revision, because the
kit on this machine gives no reliability limits. Its model cards give a
maximum drain-source voltage of 1.5 V for the low-voltage MOS transistors,
which the trim pins and the core see, and of 3.3 V for the high-voltage MOS
transistors of the bias and the pre-regulator. Note that the specified
supply range reaches 3.6 V, above the second figure; every bench runs to
3.6 V, but no stress or lifetime check was made. The trim and slope pins
must stay within 0 to 1.5 V.

Each trim and slope pin drives the gates of its buffer and carries one
open-pin pull device of mambra_core: trim0 to trim3, slope0 and slope2 are
the drains of 0.5/40 um NMOS pull-downs whose gate is VREG (XMpd0 to XMpd3,
XMpds0, XMpds2), and trim4 and slope1 are the sources of 0.5/40 um NMOS
followers from VREG (XMpu4, XMpus1). A pin held against its open-pin level
therefore carries that device's current: a pulled-down pin held high passes
its pull-down's current to vss, and trim4 or slope1 held low draws its
follower's current out of VREG. An open trim pin is pulled to the level of
code 16 (trim4 high, the others low), and an open slope pin to the
level of slope code 2 (slope1 high, the others low). A pin may be driven
before vdd is up: the startup bench drives trim4 and slope1 at 1 us of a
10 us supply ramp. The pins' absolute maximum and sequencing limits remain
open in the pending list.

4 Electrical characteristics
============================

The characteristics are listed in the next table. Minimum and maximum are
taken over the three corners (tt: 3.3 V, 27 C; ss_cold: ss, 2.7 V, -40 C,
passives and npn worst case; ff_hot: ff, 3.6 V, 125 C, best case) and, where
stated, over 30 mismatch samples at each corner. The runs are the fresh-clone
run of ``signoff run signoff/mambra.toml`` (sign-off), the model bench, the
noise bench at tt, and ``make trim-yield``. Every figure comes from the whole
circuit with the extracted core and the schematics of the bias block and the
pre-regulator, except those of the model bench's model error and of ``make
trim-yield``, which are model figures.

===============================  ============================================  ========  ========  ========  ======  =======================
Parameter                        Condition                                     Min       Typ       Max       Unit    Run
===============================  ============================================  ========  ========  ========  ======  =======================
VREF, untrimmed                  code 16, corners                              0.6958    0.6993    0.7018    V       sign-off, startup
VREF, untrimmed, 3 sigma         code 16, 27 C, samples                        0.6679              0.7308    V       sign-off, trim
VREF, trimmed                    27 C, 3.3 V, samples                          0.6985    0.7000    0.7018    V       sign-off, trim
Trim step                        27 C, 3.3 V                                   2.72      2.73      2.74      mV      sign-off, dac
Trim span                        codes 0 to 31                                 84.7                84.9      mV      sign-off, dac
TC, box, after trim              -40 to 125 C, nominal                         4.2                 5.5       ppm/C   sign-off, trim
TC, box, after trim              samples                                       3.4                 30.3      ppm/C   sign-off, trim
TC, box, after both trims        samples                                       1.6                 21.8      ppm/C   sign-off, trim
TC above 35 ppm/C                20,000 model parts                            0.4                 1.4       %       make trim-yield
PWL breakpoint                   nominal                                       36.0      37.4      40.9      C       sign-off, trim
Line regulation                  2.7 to 3.6 V                                                      0.07      mV      sign-off, rail (bound)
PSRR                             1 kHz                                         115.2     121.9               dB      sign-off, psrr
PSRR                             100 kHz                                       60.0      61.6                dB      sign-off, psrr
PSRR, worst                      100 kHz to 10 MHz, schematic pre-regulator    59.5      61.1                dB      sign-off, psrr
Supply current                   tt                                                      56.8                uA      sign-off, startup
Supply current                   ff_hot                                                            77.4      uA      sign-off, startup
Settling to 1%                   10 us supply ramp                             43.8      53.2      64.8      us      sign-off, startup
VREG                             2.7 to 3.6 V, -40 to 125 C                    1.204     1.262     1.323     V       sign-off, rail
Bias release                     supply ramp of 200 us                         2.37      2.43      2.52      V       sign-off, startup_slow
Output noise                     0.1 to 10 Hz, tt                                        31.5                uV rms  noise
Output noise                     10 Hz to 100 kHz, tt                                    73.7                uV rms  noise
Noise density                    1 kHz, tt                                               574                 nV/rtHz noise
Model error                      -40 to 125 C, 3.3 V                                     0.15                mV      sign-off, model
===============================  ============================================  ========  ========  ========  ======  =======================

The drawn pre-regulator, which is what ships, rejects the supply less than
the PSRR rows say between about 100 kHz and 1 MHz, because its wiring couples
the supply into its loop near the loop's crossover (layout notes, section 5);
the whole-circuit benches do not simulate it yet (pending list,
ldo_in_whole_circuit).

The noise figures come from ``signoff sim signoff/mambra.toml noise`` on the
previous revision, whose pre-regulator had no overvoltage sink. The noise
bench has no row, so CI does not run it, and it was not run again on this
revision. The TC-above-35 ppm/C figure is from ``make trim-yield`` on an
earlier revision and was not run again either. The noise bench takes both bands and the 1 kHz density from one sweep
of 0.1 Hz to 100 kHz. A bench of its own (rppd_noise) checks that the kit's
rppd resistors make noise: one core unit gives 1.00 times the noise of a
plain resistor of its value at every corner. The sources of the output
noise are not broken down here, because ngspice's per-device noise summary
gave implausible values for the kit's Verilog-A devices (every rppd unit
alike, wherever it sits).

On a supply dip the bias-ready detector returns to hold below its re-hold
level, discharges vref_ldo and pre-biases the pre-regulator, so the restart
is a soft start. The levels are given in the next table (dropout record,
``make dropout``: supply falling at 2 mV/us from 2.7 V and returning at
5 mV/us). Re-hold lies above the supply at which the pre-regulator stops
regulating at every corner, and release below 2.6 V.

================================  =====  =======  ======  ====
Supply level                      tt     ss_cold  ff_hot  Unit
================================  =====  =======  ======  ====
VREG 1% low (loss of regulation)  1.941  1.870    2.184   V
re-hold                           2.323  2.404    2.265   V
release                           2.431  2.517    2.367   V
================================  =====  =======  ======  ====

bias_ok is released only when three conditions hold together: the supply
is above the release level, a copy of the beta multiplier's current has
passed its threshold, and that current is present at all. The last term
needs no bias, so bias_ok rests in hold while the multiplier carries no
current. The current threshold is compared against the detector's own
VBE + IR reference and lies at most at 0.49 of the running current on every
mismatch sample from 2.7 to 3.6 V and -40 to 125 C (sign-off, trim, row
detector_release, a bound from the DC sweeps). Every node of the detector's
output path sits at a rail while the part runs (row detector_levels).

On slow dips to 1.8, 2.2 and 2.4 V and on a 2 us dip to 1.8 V the restart
peak of VREG stays within 4.2 mV of its final value at every corner
(sign-off, brownout, dip_2v2, dip_2v4 and dip_2us).

While hold is asserted the pass device is off and VREG is pulled to ground, so
VREF falls with it. On a slow dip VREF is near 0 V (below 0.1 mV) by the end
of the hold. On a 2 us dip the 10 pF output filter holds it at about 0.56 to
0.58 V as the supply returns, and VREF keeps falling after that until the
pre-regulator, restarted when bias_ok releases, has brought VREG back; its
lowest point comes some microseconds after the supply is back. After each dip
the restart is a soft start, and VREF is back within 1% of its value before
the dip some 28 to 54 us after bias_ok releases. The figures are given in the
next table (``signoff sim signoff/mambra.toml brownout dip_2us``, this
revision). The slow dip falls from the corner supply to 1.8 V over 100 us, and
the supply given is where VREF leaves its 1% band on the way down, which is
set by re-hold. The 2 us dip goes from the corner supply down to 1.8 V in
0.5 us, stays at 1.8 V for 1 us and returns in 0.5 us; its VREF row is the lowest
VREF over the last 0.5 us of the low part and the return, which is VREF as the
supply comes back, not the lowest VREF after the dip.

=======================================  =====  =======  ======  ====
Figure                                   tt     ss_cold  ff_hot  Unit
=======================================  =====  =======  ======  ====
lowest supply with VREF within 1%, fall  2.314  2.398    2.255   V
VREF at the end of the hold, slow dip    0.03   0.02     0.02    mV
VREF as the supply returns, 2 us dip     0.576  0.581    0.558   V
VREF back within 1%, slow dip            45.3   54.0     38.2    us
VREF back within 1%, 2 us dip            35.6   44.5     28.1    us
=======================================  =====  =======  ======  ====

The return time is counted from the release of bias_ok (bias_ok crossing
half the supply on its way up), not from the supply's own crossing of the
release level.

5 Trim procedure
================

The trim is set in production test at 27 C and 3.3 V. VREF is read at codes 8
and 24, the step is taken from the two readings, and the code nearest 0.700 V
is picked and applied to the pins. The trim bench runs this procedure on every
mismatch sample, and ``mambra.trim.pick_code`` refuses a missing, garbled or
out-of-range reading.

The code table is given below; the step is the tt figure of the dac bench.

=====  =========================  ==========================
Code   trim4..trim0               VREF change from code 16
=====  =========================  ==========================
0      00000                      -43.7 mV
8      01000                      -21.8 mV
16     10000                      0 (nominal)
24     11000                      +21.8 mV
31     11111                      +41.0 mV
=====  =========================  ==========================

5.1 Hot trim of the PWL slope
-----------------------------

The PWL current is copied into R4 with the ratio k = code / 2 that the slope
pins set. After the 27 C trim, VREF is read at 27 C at slope code 2 and at a
hot insertion (125 C, or 85 C) at slope codes 0 and 7, and
``mambra.slope_trim.pick_slope`` predicts the box from -40 to 125 C at every
code from those readings and the nominal curve shape. A code other than 2 is
taken only when it beats code 2 for every bow of the curve between the two
insertions within +-0.02 uV/C2, by at least 40 uV, so a part whose gain is
uncertain keeps code 2. The code only moves VREF above the breakpoint, so
the 27 C trim holds.

The slope code table is given below; the lift is the tt figure of the trim
bench's nominal run.

=====  ==============  ===  ==================================
Code   slope2..slope0  k    VREF change at 125 C from code 2
=====  ==============  ===  ==================================
0      000             0    -0.87 mV (PWL off)
1      001             0.5  -0.44 mV
2      010             1    0 (nominal, open pins)
3      011             1.5  +0.44 mV
7      111             3.5  +2.18 mV
=====  ==============  ===  ==================================

Over 30 mismatch samples at each corner (``signoff sim signoff/mambra.toml
trim --samples 30`` on this revision, core extracted), the box TC after both
trims is at most 19.5, 20.4 and 21.8 ppm/C at tt, ss_cold and ff_hot,
against at most 27.2, 26.5 and 30.3 ppm/C after the 27 C trim alone, and no
sample is worse after the hot trim. VREF at 27 C moves by less than 1 uV
over the slope codes. With the PWL current off, the nominal TC is
11.8 ppm/C at tt. The tc rows of
section 4 judge the 27 C trim at slope code 2.

6 Application notes
===================

vref drives MOS gates only. Its source resistance is about 609 kOhm (R3 + R4
and the 500 kOhm post-filter), so a DC load of 1 nA moves VREF by about
0.6 mV, and a switched load couples into the 10 pF filter capacitor.

An open trim pin reads the level of code 16, which gives VREF within the
untrimmed spread. A trimmed part needs its code held on the pins. Open slope
pins give slope code 2, the PWL correction of the untrimmed design.

With the pre-regulator's schematic, supply ripple from 100 kHz to 10 MHz,
where switching regulators put their ripple, is rejected by at least
59.5 dB. The drawn pre-regulator rejects less between about 100 kHz and
1 MHz (section 4), and no figure of the drawn macro is given for that band
yet. The rejection near 100 to 300 kHz is set by the pre-regulator's loop. The OTA tails follow the core's own
currents, so ripple on the bias current no longer reaches VREF (design
review, M1).

7 Curves
========

Every curve is generated by doc/curves.py from the runs of ``make
datasheet``; each picture names its run.

.. image:: curve_vref_temp.png

.. image:: curve_vref_temp_samples.png

.. image:: curve_tc_samples.png

.. image:: curve_psrr.png

.. image:: curve_power_up.png

.. image:: curve_vref_code.png

.. image:: mambra_core_layout.png

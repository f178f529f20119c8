..
   ----------------------------------------------------------------------------
   design_review.rst  review findings, their fixes and the runs that cover them
   ----------------------------------------------------------------------------

==========================
Mambra design review
==========================

1 Findings
==========

The plan was reviewed by reading and hand calculation before design work. The
reviewers had only the specification and the plan, and each finding came with
a failing case. The table below keeps every finding with the fix taken into
the design and the bench that covers it. The figures in the last column are
from this project's runs of configuration signoff/mambra.toml on the
schematic, at the corners named (section 2 lists the runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - F1
     - R2/R1 = 8.2 from a textbook VBE slope. The card gives -1.27 to
       -1.36 mV/K, which leaves VREF at 116 to 267 ppm/C, out of the trim's
       reach, and moves the PWL breakpoint to about 83 C.
     - high
     - The npn pair was simulated first (VBE1 slope -1.3586 mV/K, dVBE
       55.09 mV at tt), and R2/R1 = 6.60, alpha = 43/23 and R4 were set from
       it and then adjusted on the whole circuit.
     - trim bench, rows tc and t_break
     - tc 2.6 ppm/C at tt, 9.8 ppm/C at ff_hot; t_break 38.9 C at tt
   * - F2
     - A trim step of exactly 2.5 mV left the span row with no margin, and
       the range stopped at +37.5 mV.
     - high
     - Step IP/N with N = 92 from the simulated PTAT share, fixed copy of
       76/92 IP, output copies with 6 um channels.
     - dac bench, rows span, step_min, step_max
     - span 80.7 to 81.1 mV, steps 2.60 to 2.62 mV
   * - F3
     - The pass device conducts during the supply ramp before the error
       amplifier is biased, and VREG peaks at up to 1.7 V.
     - high
     - bias_ok rests in hold with no multiplier current. While it holds, PMOS
       switches pull the first-stage output and the pass gate to VDD.
     - startup bench, row vreg_peak; the 1 us ramp (make ramp-1us)
     - vreg_peak 1.230 to 1.306 V; 1 us ramp 1.306 V at ss_cold and
       1.230 V at ff_hot
   * - F4
     - Behind an NMOS mirror load the PMOS second stage cannot bias, and an
       NMOS second stage ties the pass gate to ground for ripple.
     - high
     - PMOS-input folded-cascode first stage with a PMOS load from VDD, PMOS
       common-source second stage, both referenced to VDD.
     - ldo_loop bench, row ldo_pm; rail and psrr benches
     - ldo_pm 61.8 to 63.1 deg; VREG 1.205 to 1.323 V
   * - F5
     - A gate-source reference for the pre-regulator puts VREG at 1.37 to
       1.44 V at ss_cold and its start-up peak above 1.5 V.
     - medium
     - vref_ldo is VBE plus IR of one npn13G2 at a multiplier copy, filtered
       by rppd and cap_cmim.
     - rail bench, rows vreg_min and vreg_max at three temperatures
     - VREG 1.205 to 1.323 V over the corners at -40, 27 and 125 C
   * - F6
     - A 10 pF output capacitor on 140 kOhm gives 3 dB at 100 kHz, and the
       core alone limits PSRR near 32 dB.
     - medium
     - 500 kOhm rppd and 10 pF cap_cmim post-filter, pass gate driven from
       VDD-referenced stages.
     - psrr bench, rows psrr_100k and psrr_100k_stretch; startup, settle
     - psrr_100k 54.8 to 56.6 dB (the 55 dB stretch missed at ss_cold);
       settle 32 to 48 us
   * - F7
     - The trim turns flat and CTAT-shaped errors into a tilt, about
       43 ppm/C on a 2.5 sigma A1 offset, which the nominal tc row does not
       see.
     - medium
     - OTA input devices of 256 um2 each, CTAT copies of 40 um by 6 um, tc
       printed on every mismatch sample.
     - trim bench, 30 mismatch samples a corner
     - tc_ppm on 30 samples reaches 46.2 (tt), 44.0 (ss_cold) and
       53.3 ppm/C (ff_hot), over 35 ppm/C on 1 to 2 samples a corner;
       open

2 Runs
======

The figures above come from one whole run, ``signoff run
signoff/mambra.toml``, on the schematics of mambra_bias, mambra_ldo and
mambra_core at tt, ss_cold and ff_hot. The README's results table lists the
same run row by row.

The 1 us ramp of finding F3 runs outside CI by ``make ramp-1us`` at ss_cold
and ff_hot. Its output is kept in ``doc/records/ramp_1us.txt``.

3 Second review
===============

A second reading of the plan found the case below, which was simulated and
held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - R1
     - On a slow supply ramp (200 us, ss_cold) bias_ok released near
       VDD = 1.4 V, before the folded-cascode input pair on vref_ldo had
       headroom, and the Miller capacitor kept the pass device on, so VREG
       could follow VDD toward 1.8 V.
     - high
     - bias_ok also waits for VDD to pass about 2.1 V (a divider against the
       reference node), and vref_ldo is held at ground while bias_ok holds, so
       the soft start remains.
     - startup_slow bench (200 us ramp), rows vreg_peak_slow, vref_slow and
       bias_release
     - release at VDD 2.107 to 2.241 V with vref_ldo at 0.3 to 1.2 mV;
       VREG peak 1.306 V at ss_cold

4 Review of the detector change
==============================

The change of the bias-ready detector for case R1 (the supply condition and
the hold of vref_ldo) was reviewed again by reading and hand calculation,
with only the specification and the changed plan. The findings are listed in
the next table. F8 was then simulated and held. The fixes that were tried
are described in the design failures, section 3.1. Each of them upset the
operating point of the plain benches at ff_hot. The fourth attempt closed
all three (section 12).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - F8
     - A slow supply dip from the corner supply to 1.8 V and back. The only
       pull-up of the ready node is a weak PMOS on sense, which stays off
       while the multiplier runs, so bias_ok never returns to hold and the
       restart has no soft start.
     - high
     - Open. Planned: restore the comparator output to logic levels and let
       it pull ready up below the re-hold level, once every DC analysis
       starts from a power-up state.
     - brownout bench, rows brownout_hold, brownout_vldo,
       vreg_peak_brownout and vref_brownout
     - bias_ok 1.8 V and vref_ldo 983 to 1039 mV at the bottom of the dip
       at every corner; VREG peak on the restart 1.27 to 1.31 V
   * - F9
     - After release the filter resistor draws about 0.5 uA from vx, which
       also feeds the comparator. vx sags by about 0.2 V for one filter time
       constant, so the re-hold threshold falls to about 1.7 V and a supply
       bounce to 1.9 V just after release is missed.
     - medium
     - Open. Planned: a second VBE + IR branch as the comparator's
       reference.
     - not simulated yet (listed as open)
     - none
   * - F10
     - The hysteresis is about 49 mV rather than 60 mV, because of the
       shorting switch's resistance, and the 0.15 pF from VDD to vt has no
       partner to ground, so fast ripple reaches vt undivided.
     - low
     - Open. Planned: about 150 mV of hysteresis (RT1 of 500 um, RT2 of
       3300 um, a wider switch) and 0.17 pF from vt to ground.
     - not simulated yet (listed as open)
     - none

5 Cases the review did not work
===============================

The review left the cases below unworked. Their state in this design is given
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - State
   * - Pre-regulator compensation values
     - Run by the ldo_loop bench at the three corners, phase margin 61.8 to
       63.1 deg and gain margin 22.7 to 23.3 dB.
   * - A1 stability at codes 0 and 31
     - Run by the core_loop bench at codes 0, 16 and 31 at the three corners.
       The A1 margin moves by less than 0.4 deg across the codes.
   * - Start-up leakage at ff 125 C (below 1 nA into A1's output)
     - Measured by the leakage bench on a copy of XMs3 at its running
       voltages, junctions included: 0.107 nA at ff_hot, held by the row
       startup_leak at every corner. The n-well diode of XMs3 is not in the
       model and was not simulated.
   * - Floating trim pins
     - Pull-downs on trim0 to trim3 and an NMOS follower pull-up on trim4
       give code 16 with open pins. The open_pins bench gives VREF equal to
       the code 16 value at every corner, held by the row vref_open.
   * - Model and layout
     - The core is drawn and extracted (signoff/mambra_core.toml). The model
       is not built yet, and listed as open.

6 Review of the first circuit
=============================

The first whole circuit was read and run at a review, and the cases below
were found. Their fixes were checked on the revised design. The figures come
from the runs named in section 9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - F11
     - R5 was 962 squares of rppd, 244 kOhm, not 500 kOhm, so the filter
       corner lay near 65 kHz.
     - high
     - R5 is 16 units of 0.5/60.5 um, 499.6 kOhm with the heads. Every
       stated resistor and capacitor value was recomputed from w, l, the
       sheet and the heads of the kit's model.
     - psrr bench, rows psrr_100k and psrr_band
     - see section 9
   * - F12
     - The hold railed the first-stage output to VDD, so at release the pass
       device turned on hard and VREG ran to 0.79 to 1.01 V ahead of its
       command, with a false start of the core.
     - medium
     - o1 and nz are held at a replica of M9 and pgate at a replica of the
       pass device during the hold (design failures, 4.1).
     - startup and startup_slow benches, rows vreg_excess and
       vreg_excess_slow; make ramp-1us
     - 1.5, 1.1 and 2.1 mV (10 us ramp); 1.0 and 1.4 mV on the 1 us ramp at
       ss_cold and ff_hot
   * - F13
     - M8 sat 25 to 48 mV from triode because its cascode was biased from
       iota; alpha came out 1.68 to 2.01 and the breakpoint 33 to 45 C.
     - medium
     - M8c is biased from a diode-connected cascode M7c stacked on M7. M8's
       drain now lies 11 mV from M7's at ff_hot, against 85 mV.
     - trim bench, row t_break at every corner
     - 37.9, 41.2 and 36.2 C
   * - F14
     - The OTA tails kept 86 mV of margin at 125 C.
     - medium
     - Tails and iota diodes of 2/8 um, then 2/12 um after the crossings.
       Wider devices put iota below the 0.3 V of the row op_iota (design
       failures, 2.6).
     - oppoint bench; operating point read at ff 125 C; make crossings
     - 2/8 um: tail margin 0.239 V at ff_hot, iota 0.328 V; 2/12 um: tail
       margin 0.178 V at ff 125 C 2.7 V, iota 0.3285 V at ff with wcs
       resistors
   * - F15
     - R4 was one contact-dominated 1.4 um rppd, with three values of it in
       use.
     - low
     - R4 is four R3 units in parallel (0.70 kOhm). The trim bench computes
       it from the same w, l, sheet and head terms as the model.
     - trim bench, t_break; tests of the R4 reading
     - see F13
   * - F16
     - The untrimmed sigma was 13.9 mV, because the kit draws each npn's
       emitter area with 10% sigma, and the trim reached only 2.85 sigma.
     - high
     - Q1 runs at eight times the Q2 current, so dVBE is 110.7 mV and the
       npn part of the spread halves. R2/R1, alpha, R4 and the DAC unit were
       derived again from the runs (design notes, section 1).
     - trim bench on 30 samples, row vref_untrimmed_range
     - sigma 9.06, 9.08 and 9.04 mV; range 0.6715 to 0.7259, 0.6749 to
       0.7294 and 0.6697 to 0.7239 V, missed by 0.3 mV at ff_hot (open)
   * - F17
     - The trim turned flat and CTAT-shaped errors into slope, up to
       53.3 ppm/C on a sample.
     - medium
     - CTAT copies of 960 um2, resistor units 1 um wide, the larger dVBE,
       and one 0.5 um finger for every PTAT copy (design failures, 2.4).
     - trim bench on 30 samples, row tc_samples
     - tc 3.3 to 27.4, 3.7 to 30.1 and 3.1 to 31.0 ppm/C
   * - F18
     - Supply rejection dipped to 45.2 dB near 300 kHz, where the
       pre-regulator loop crossed over.
     - medium
     - Output capacitor of 67.5 pF and a filter in front of the input pair
       (design failures, 4.2).
     - psrr bench, row psrr_band at 2.7 and 3.6 V
     - see section 9

7 Review of the revision
========================

The revision plan was worked by hand once more, and the cases below were
found before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - F19
     - Four-times-larger OTA pairs and loads would sink node B's pole and
       leave A1 15 to 40 degrees.
     - high
     - The OTA pairs and loads keep their size (16/16 and 20/10 um). The
       8:1 current ratio alone lowers A1's weight in VREF.
     - core_loop bench, row a1_pm at codes 0, 16 and 31
     - 66.5, 65.0 and 66.6 deg (schematic)
   * - F20
     - Four-times-larger CTAT copies would leave A2 29 degrees with 6 pF.
     - high
     - C2 is 12 pF (two MIM devices); 18 pF slowed the settling (design
       failures, 2.7).
     - core_loop bench, row a2_pm
     - 60.2, 62.7 and 59.7 deg (schematic)
   * - F21
     - Doubling R5 gains only 4.4 dB near 300 kHz, and the heavier pass
       current loses about 5 dB.
     - medium
     - Output capacitor scaled to 67.5 pF; the band was checked with the
       heavier core.
     - psrr bench, row psrr_band
     - see section 9
   * - F22
     - Holding o1 low leaves CC 4 V from its working point, and on a 1 us
       ramp VREG rises in hold.
     - medium
     - Replica pre-bias with transmission gates, and an NMOS that holds VREG
       low during the hold.
     - rows vreg_excess and vreg_excess_slow; make ramp-1us
     - see F12
   * - F23
     - At the new ratio the old DAC unit, alpha and R4 no longer hold, and
       the range misses plus and minus 40 mV.
     - high
     - N = 75, M8:M7 = 50:23 and R4 = 0.70 kOhm from the runs at the chosen
       ratio. The range is -43.7 to +41.0 mV at tt; the corner mean shift
       plus 4 sigma needs 37.6 mV up at ff_hot and 39.0 mV down at ss_cold.
     - dac bench, rows span, step_min, step_max; trim bench
     - step 2.73 mV at tt (see section 9)

8 Review of the revision as built
=================================

The built revision (8:1 pair, 0.5 um PTAT fingers, open-pin pulls, the
pre-regulator's replica hold and the seeded DC benches) was reviewed by
reading and hand calculation, with only the specification and a summary of
the change. The findings are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure of this run
   * - N1
     - With a sigma of 9.1 mV the trim reach up is only 3.3 mV larger than
       the mean shift plus 4 sigma at tt, and a mean below 0.6954 V would
       run out of codes.
     - high
     - None yet. Re-centring code 16 upward, as proposed, would push the top
       of the untrimmed range at ss_cold past 0.730 V, so the spread must
       fall instead. The reach was checked at every corner from the runs.
     - trim bench on 30 samples at each corner
     - means 0.6987, 0.7021 and 0.6968 V; up to code 21 to 23 used of 31
   * - N2
     - An open trim4 pin rests one threshold below VREG and could read low
       at ss -40 C with VREG at 1.1 V.
     - medium
     - None. VREG is at least 1.20 V in every run, and the open pins read
       code 16 at every corner. Pull-downs on all pins with an inverted MSB
       would change the pins' code, so it was not taken.
     - open_pins bench, row vref_open
     - trim4 open at 1.07 to 1.12 V
   * - N3
     - The pins' levels, absolute maximum and power sequencing are not
       specified.
     - medium
     - To be given in the datasheet (listed as open).
     - none yet
     - none
   * - N4
     - The benches' only running check is VREF above 0.5 V, so a wrong MSB
       or a start-up that never releases could still pass some benches.
     - medium
     - The rows op_vref, vref_mid and vref_open hold VREF to 0.68 to
       0.72 V, which a wrong MSB or a held start-up misses; the loop benches
       also check VREG.
     - oppoint, startup and open_pins benches
     - VREF 0.6973 to 0.7000 V at code 16
   * - N5
     - The hold's transmission gates do not conduct at 1.2 to 1.5 V of
       supply, so a release below about 1.8 V would start from unheld nodes.
     - low
     - None needed: bias_ok also waits for VDD to pass about 2.1 V (case R1).
     - startup_slow bench, row bias_release
     - release at 2.11 to 2.24 V

9 Runs of the revision
======================

The figures of sections 6 to 8 come from ``signoff sim signoff/mambra.toml
trim`` with 30 samples at each corner, from ``signoff sim`` of the core_loop,
startup, open_pins and leakage benches, and from ``make ramp-1us``, all on the
schematic of the revised core. Where a row says "see section 9", its figures
are those of the whole run ``signoff run signoff/mambra.toml`` that the
README's results table lists (generated by doc/results.py from that run).
F11 is held by psrr_100k and psrr_band, F18 and F21 by psrr_band at 2.7 and
3.6 V, F23 by span, step_min and step_max. The drawn core is checked by
``signoff run signoff/mambra_core.toml`` (DRC, LVS, extraction and the row of
the extracted core alone) and by ``make rules``.

10 Runs on the extracted core
=============================

From this revision every bench of the whole circuit simulates the core as
drawn (Magic's extraction with its wiring capacitance, the parallel fingers
merged, design failures, 2.9). The figures below come from the fresh-clone
run of ``.ci/run`` on it, 30 samples at each corner for the trim rows. Two
design changes came with it: R4 of three units, which centres the slope left
after trim (design failures, 2.10), and OTA tails and iota diodes of 2/12 um
for the crossing of ff MOS with wcs resistors (design failures, 2.6).

The rows of the findings are summarised in the next table.

=======  ======================================  ==============================
Finding  Row or run                              Figure (tt, ss_cold, ff_hot)
=======  ======================================  ==============================
F13      t_break                                 37.9, 41.2, 36.2 C
F15      t_break (R4 read from the netlist)      see F13
F16      vref_untrimmed_range                    0.6741 to 0.7229, 0.6775 to
                                                 0.7264, 0.6722 to 0.7209 V;
                                                 sigma 8.1 mV at each corner
F17      tc_samples                              2.9 to 29.7, 2.4 to 32.8, 3.3
                                                 to 34.0 ppm/C
F11      psrr_100k                               59.9, 60.2, 58.0 dB
F18      psrr_band                               57.4, 57.7, 55.0 dB (worst)
F19      a1_pm                                   66.9, 64.8, 67.8 deg
F20      a2_pm                                   60.8, 63.3, 60.1 deg
F23      span, step_min, step_max                84.8 mV, 2.72 to 2.74 mV
F12      vreg_excess, vreg_excess_slow           at most 2.1 and 4.1 mV
=======  ======================================  ==============================

The own row of F16 is met at every corner, and the one of F17 with 1 ppm/C
to spare at ff_hot, where the worst sample sits. The nominal TC after trim is
2.7, 4.3 and 5.5 ppm/C. ``make crossings`` was run again on the extracted
core, and every crossing row is met (crossings record). The
brownout rows of F8 stay open, with vreg_peak_brownout at 1.528 V at tt.

11 Finding of the model's block runs
====================================

The model bench runs the core alone with its bias current and its rail
moved, and the bias with an ammeter on iota. Its runs gave one finding, kept
in the next table.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Figure
   * - M1
     - VREF moves by 1.7 mV per uA of OTA bias current at 27 C, rising with
       temperature, so the bias current's own temperature and supply
       dependence reach VREF. At tt the core alone at 125 C gives 0.6963,
       0.6977 and 0.6999 V at 1.5, 2 and 3 uA. The supply ripple that reaches
       VREF through the bias current is -57 dB at 100 kHz, against -53 dB
       through the pre-regulator (both before the post-filter).
     - medium
     - The cause is the systematic offset of the five-transistor OTA: the
       tail current sets its diode load's source-gate voltage, while its
       output sits at the gate of the core mirror that it drives, and the
       NMOS pair's intrinsic gain of about 50 turns the difference into an
       input error. A1's tail gave 1.49 and A2's 0.40 mV per uA at tt, the
       start-up sink and the pairs' gate current nothing (design failures,
       2.11). Each tail is now biased from a copy of the current that its
       OTA sets (A1 from IP, A2 from IC), and iota biases only the start-up
       sink.
     - iota_sens bench, row iota_sens; model bench, parameter kiota0
     - 0.0002, 0.0001 and 0.0006 mV per uA at tt, ss_cold and ff_hot on the
       extracted core (1.91, 1.52 and 2.63 before)

12 Review of the revision after the extracted core
=================================================

The plan's revision after the extracted core (supply dip, bias-current
sensitivity, soft start, hot trim of the PWL slope) was worked by hand by
one reviewer before design work, and gave F24 to F28. The detector of F8 to
F10 was built in its fourth attempt with the same revision. The table below
keeps each finding with the fix and the rows that cover it. The figures are
from ``signoff run signoff/mambra.toml`` on this revision, with the core
extracted and the bias block and the pre-regulator as schematics, at tt,
ss_cold and ff_hot, and from the dropout record (``make dropout``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - F8
     - A slow supply dip to 1.8 V: nothing pulls ready up while the
       multiplier runs, so bias_ok stays released and the restart peaks at
       1.528 V (tt).
     - high
     - Active pull-up XMG5 on ready, driven by the comparator through a
       rail-to-rail level restore; on re-hold vref_ldo is discharged and the
       pre-bias is applied.
     - rows brownout_hold, brownout_vldo, hold_2us, restart_brownout;
       planted fault ready_pullup
     - bias_ok 0 V in every dip; restart within 0.6 mV of final
   * - F9
     - The comparator shares vx with the reference filter, whose charging
       current sags the re-hold threshold after the release.
     - medium
     - A second VBE + IR branch (XMV1, XMV2, XRV, XQV) is the comparator's
       own reference vc, and the bias block's filter on vx is gone.
     - row no_rehold (8 samples a corner); dropout record
     - bias_ok stays high at 2.6 V on every sample
   * - F10
     - About 49 mV of hysteresis and a divider capacitor without a partner
       to ground.
     - low
     - About 105 mV of hysteresis switched by hold, and equal time constants
       in both legs (see F28).
     - rows hold_2us, restart_2us, settle_1us
     - hysteresis 102 to 113 mV
   * - F24
     - A pass-gate clamp from a replica at two to three times the load draws
       73 to 110 uA, against the 90 uA row.
     - high
     - No clamp. Hold covers the loss of regulation instead.
     - rows idd, idd_budget
     - see the results table
   * - F25
     - The restart overshoot forms as the supply returns through 1.9 to
       2.1 V with the loop wound up (o1 near VDD, pgate at 0 V); no clamp
       can act there.
     - high
     - Re-hold above the measured loss of regulation at every corner: the
       pre-regulator is 1% low at 1.941, 1.870 and 2.184 V, and re-hold
       lies at 2.323, 2.404 and 2.265 V (tt, ss_cold, ff_hot), 81 mV above
       it at ff_hot.
     - rows restart_brownout, restart_2v2, restart_2v4, restart_2us
     - restart within 3.4 mV of final on every dip
   * - F26
     - A slow ramp that completes the soft start below the first stage's
       headroom winds the loop up.
     - high
     - Release above the loss of regulation and below 2.6 V: 2.431, 2.517
       and 2.367 V, and 2.513 V on the 1 ms ramp at ss_cold.
     - row overshoot_slow; 1 ms ramp record (make ramp-1ms)
     - see the results table; 1 ms ramp peak 0.1 mV above final
   * - F27
     - A second temperature sweep at the chosen slope code on every sample
       costs about 10 minutes of CI.
     - medium
     - VREF(T, k) is built from the default-code sweep and its PWL voltage
       on R4, the chosen code is confirmed by one seeded operating point at
       125 C, and a full sweep checks the construction on the nominal run
       and on every sample above 15 ppm/C after the first trim.
     - rows slope_construction, slope_construction_samples; full re-sweeps
       by make slope-sweeps (record)
     - construction within 0.05 mV at every corner
   * - F28
     - The divider's capacitors in the ratio of its resistors, and the
       rppd's own substrate capacitance as large as the divider's, move
       release and re-hold 11% on fast edges.
     - medium
     - The upper resistors sit in an n-well on vdd, and XCB (128 fF) gives
       the lower leg the same time constant; an AC run at tt keeps the
       ratio within 0.3% of its DC value up to 10 MHz.
     - rows hold_2us, restart_2us, settle_1us
     - see the results table

13 Review of the core changes
============================

The tail bias of M1 and the slope bank were reviewed by reading and hand
calculation, from the specification and the changed plan only. The findings
are kept in the next table, with the run that answers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Figure
   * - T1
     - A2's tail copy of IP (4/75 IP beside 4/40 IC) leaves A2's load
       current not proportional to IC. The systematic offset it leaves grows
       from about 0.06 mV of VREF at -40 C to 0.21 mV at 125 C, which the
       27 C trim turns into about 0.8 ppm/C of tilt.
     - medium
     - The IP copy is one 0.5 um finger (1/75 IP), and Ms4 pulls a2out down
       with a1out while the core is off, so IC and A2's tail start with IP
       (design failures, 2.12).
     - trim bench, rows tc and tc_samples
     - nominal TC after trim 4.2, 5.5 and 4.8 ppm/C (3.9, 6.4 and 5.8 with
       the 4/75 copy)
   * - T2
     - With 2 x 4/75 IP of tail current until a2out falls one threshold,
       A2 slews its 10 to 20 pF output in 21 to 56 us at power-up, against
       4.5 to 9 us before, and settling at ss_cold rose to 94 us.
     - medium
     - Ms4, as for T1.
     - startup, startup_slow and startup_1us benches, settling rows
     - see the settling rows of the results table
   * - T3
     - The new tail paths (output to tail through XMt1c, XMt2c) act as a
       negative conductance above the load mirror's pole, and A1 fell to
       49.2 degrees at ss_cold on the schematic; ff_hot was not run.
     - medium
     - None needed. On the extracted core A1 keeps 61.0, 58.3 and 62.5
       degrees and A2 59.0, 57.9 and 63.0 degrees at tt, ss_cold and
       ff_hot, worst over codes 0, 16 and 31.
     - core_loop bench, rows a1_pm and a2_pm
     - as in the fix column
   * - T4
     - From the figures of the first slope-bank runs, the ng1 units gave 12%
       less lift than the others at ss_cold (0.33 against 0.376 mV a unit
       at 115 C), which would break the 0.05 mV construction of VREF(T, k)
       at code 0.
     - medium
     - Not reproduced. On the core with the tail change, slope codes 0, 1, 2
       and 4 at 115 C (ss_cold, core alone, schematic) step by 0.3655 mV a
       unit to within 1 uV. The first figures came from runs on the core
       before the tail change, whose cause was not traced.
     - trim bench, rows slope_construction and slope_construction_samples
     - see the results table
   * - T5
     - The 0.5/40 um open-pin pulls draw about 1.35 uA from a pin driven
       against them, and the slope1 follower draws it from VREG at codes
       0, 1, 4 and 5.
     - low
     - None. The pulls are the trim pins' own design. At the default code
       no slope pull conducts, and a change of slope code moves VREF at
       27 C by under 1 uV on the whole circuit.
     - trim bench, row slope_vref27; startup bench, idd
     - see the results table
   * - T6
     - An open slope1 rests one threshold below VREG and may read near the
       first inverter's trip point at ss, -40 C, VREG 1.1 V.
     - low
     - None beyond the trim4 pin, which uses the same pull. The open-pin
       bench reads the bank's bits at every corner.
     - open_pins bench, rows slope_open and vref_open
     - slope code 2 read at every corner
   * - T7
     - iota now biases only the start-up sink (about 75 nA) from 2 uA, and
       the iota_sens row no longer sees the OTA's own sensitivity to its
       tail current.
     - low
     - The 2 uA is kept, because the bias block's iota copy and the op_iota
       zero-current check are sized for it, and the supply current stays
       within its budget. The OTA's sensitivity to its own tail remains,
       but the tail now follows IP and IC, which the trim and the curvature
       design already carry.
     - iota_sens and idd rows
     - see the results table

14 Review of the revision after the detector and the slope trim
===============================================================

The plan's revision after the supply-dip detector and the slope trim was
worked by hand by one reviewer against the specification and the measured
figures, and gave F29 to F33. Runs of the landed circuit at points inside the
specified ranges that none of CI's three corners covers gave F34. The table
below keeps each finding with its fix, or the reason it is still open, and
the rows that cover it. The crossings are judged by ``signoff run
signoff/mambra_crossings.toml`` (five corners of their own, whole circuit
with the core extracted), the detector's static margins by the trim bench of
``signoff run signoff/mambra.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Figure
   * - F29
     - The tilt tail after the 27 C trim (up to 36.5 ppm/C) needs 3.5 to
       4.5 sigma of a 1 mV Pelgrom sum, so a one-sigma-per-group
       attribution would miss it.
     - high
     - Open. The attribution on the tail samples has not been run; row
       tc_samples stays in the pending list.
     - row tc_samples (pending)
     - see the results table
   * - F30
     - Larger CTAT copies load a2out in proportion and would cost A2 6 to
       7 us of settling.
     - medium
     - Open, with F29: no copy has been resized.
     - rows a2_pm, settle_70
     - see the results table
   * - F31
     - A 30-seed power-up at three cold crossings in CI costs about
       110 minutes of CPU.
     - medium
     - The detector's static margins are read on every sample in the trim
       bench's DC sweeps at 2.7, 3.3 and 3.6 V from -40 to 125 C, the
       nominal power-up runs at the crossings in CI, and the 30-seed
       power-ups are a recorded make target (make crossings).
     - rows detector_levels, detector_release, detector_rehold_lead;
       signoff/mambra_crossings.toml; crossings record
     - see the results table
   * - F32
     - A rail-to-rail sense stage biased from the multiplier leaves hold
       undefined while the multiplier carries no current.
     - medium
     - The node idle, a weak PMOS against an NMOS on sense, sits at VDD
       with no multiplier current and forces hold through awake on its own.
     - row hold_zero (start-up tied off, comparators tipped towards
       release, 2.7 and 3.6 V, every corner)
     - bias_ok at most 26 uV
   * - F33
     - A larger input pair for A1 alone breaks the two identical OTAs.
     - low
     - Open, with F29: the OTA pair is unchanged.
     - row a1_pm, a2_pm
     - see the results table
   * - F34
     - At ff, -40 C and 3.6 V the ratioed ready node crept up and the
       circuit returned to hold for good after its power-up.
     - high
     - The sense copy is compared against vc by a PMOS pair with a tail
       from vbp and restored rail to rail (live), with hysteresis from XRH
       shorted in hold, and ready is a static NAND of live, good and awake
       (design failures, section 3.2).
     - signoff/mambra_crossings.toml, row bias_ok_crossing at five corners;
       rows detector_levels and detector_release on 30 samples a corner
     - bias_ok released to the end at every crossing

15 Review of the overvoltage sink and the detector as built
===========================================================

The detector as built and the pre-regulator's overvoltage sink (design
failures, sections 3.2 and 4.5) were worked by hand by one fresh reviewer,
from the specification and the changed plan only. The detector held in every
case worked. The three findings on the sink are kept in the next table with
the runs that answer them. The figures come from ``signoff sim`` runs of
signoff/mambra_crossings.toml and signoff/mambra.toml on this revision, with
the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Figure
   * - R1
     - A 2 us dip at ff, -40 C, 3.6 V with wcs passives releases the hold
       with vrf still charged behind its 2.5 us filter, the pass gate is
       driven to about 0.2 V, and 280 uA of pass current against a 120 uA
       sink would lift VREG to 1.8 to 2.3 V.
     - high
     - Not reproduced. On that dip VREG restarts at its final 1.286 V with
       no overshoot, because the hold discharges vref_ldo and pre-biases the
       pass gate, and vrf follows vref_ldo down within the hold. The dip is
       kept as a row at every crossing.
     - row vreg_restart_crossing (signoff/mambra_crossings.toml, five
       corners); row restart_2us
     - 1.312 V at most over the five crossings
   * - R2
     - The sink's ceiling follows the multiplier current and a tenfold
       length difference between XMOD and XMS, and the fix was shown on the
       nominal circuit only.
     - medium
     - Equal lengths (1 um) with a 2 uA tail and a larger pair were tried
       and gave 1.403 V against 1.362 V on the nominal run, because the
       slower comparator lets the edge run on. The small, fast comparator is
       kept. Ten samples at ff, -40 C, 3.6 V, wcs peak at 1.421 V at most,
       and the 30-seed power-ups of the cold crossings are recorded.
     - row vreg_peak_crossing; crossings record (make crossings)
     - see the crossings record
   * - R3
     - The sink's 21 mV window against the offsets of the comparator and
       the main amplifier leaves 3.4 to 4.3 sigma, and a part beyond it
       carries the full sink current in steady state.
     - medium
     - Confirmed on one sample in 30 at ss_cold, where the sink's gate rose
       to 0.339 V (row sink_off). With the kit's hv mismatch (4.5 mV um
       PMOS, 7 mV um NMOS) the pair was made 8/2 um and the load 4/2 um,
       which lowers the comparator's offset from about 4 to about 2.8 mV
       (sigma) and keeps its delay: the gate stays at 0.127 V on that
       sample and the nominal peak at ff, -40 C, 3.6 V, wcs is 1.371 V. A
       pair of 8/4 um with a load of 4/8 um raised the peak to 1.427 V.
     - row sink_off (trim bench, 30 samples a corner, 2.7 to 3.6 V,
       -40 to 125 C)
     - see the results table

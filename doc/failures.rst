..
   ----------------------------------------------------------------------------
   failures.rst  design failures met on the way, cause and fix
   ----------------------------------------------------------------------------

==============================
Mambra design failures
==============================

Each failure met while building Mambra is kept here with its cause and its fix.
A limit that is missed after three recorded attempts is listed with the
attempts, as the project keeps it open in the pending list.

1 Benches
=========

1.1 Rail and PSRR benches stopped before printing
-------------------------------------------------

The first rail and PSRR decks read ``v(vref)`` of the operating point after the
DC sweep or AC analysis had replaced the plot, and ngspice stopped with
"vector not available". The started state is now copied into a string
variable right after ``op`` and tested after the sweep.

1.2 Slow-ramp startup stopped where bias_ok releases
----------------------------------------------------

The 200 us ramp stopped at 130 us (VDD 2.14 V, tt) with "timestep too small",
naming a core npn. The bias and pre-regulator alone, with the core replaced by
resistors, ran through the same ramp, so the core's unpowered nodes, held near
0 V by junction leakage only, were the ill-conditioned part of the matrix when
the supply comparator switched. A shunt to ground on every node (rshunt), a
larger gmin, a looser abstol or vntol, trapezoidal integration and more Newton
iterations each still stopped at the same instant; a step limit of 20 ns ran
through. The slow-ramp bench now limits the step to 20 ns. The 1 us ramp at
tt stopped the same way at 2.6 us, and the 10 us ramp at ss_cold at 9.1 us once
the npn self-heating was switched off (section 1.8), so every power-up bench
carries the same limit.

1.3 DAC bench lost its vectors after the second operating point
---------------------------------------------------------------

Each ``op`` in the code loop made a new plot, and the loop counter and the
table of VREF by code, made in the first plot, were no longer found
("RHS code + 1 invalid"). The counter and the table now live in the const plot,
and each reading is taken from the new plot by its name.

1.4 Trim sweep could not read its temperature vector
----------------------------------------------------

The scale vector of ``dc temp`` is named ``temp-sweep``, which the control
language reads as a subtraction. The temperature of each point is now rebuilt
from its index and the sweep's start and step, and the point count is checked.

1.5 A mismatch sample lost the operating point in the trim sweep
----------------------------------------------------------------

Sample 6 of 30 at tt found no operating point (gmin and source stepping both
failed) and its temperature sweep stopped at -35 C. The generated decks now give
starting guesses of the running state for the self-biased loops (.nodeset);
with them the same sample ran through the whole sweep. The oppoint bench keeps
running without guesses, so that a circuit that finds only its zero-current
state still shows there.

1.6 Core schematic without its amplifier
----------------------------------------

signoff reads each cell's schematic file on its own, and mambra_core, which
instantiates mambra_ota, failed every bench with "no .subckt mambra_ota". The
core file now includes the amplifier's file, and the benches no longer include
it a second time.

A second sample (19 of 30) still failed with the guesses: the first point of
the sweep, -40 C, is solved from scratch, and the npn's self-heating node
received NaN there. The sweep now runs from 125 C down to -40 C, each point
starting from the one before; sample 19 then ran through all 34 points.

1.7 Loop-gain operating point at ff_hot
---------------------------------------

Symptom
  The core_loop bench stopped at ff_hot. With the A1 loop cut, the operating
  point failed at code 0 and, in a later try, at code 16 ("timestep too small"
  after gmin and source stepping, a NaN in the self-heating temperature
  function, and a singular matrix at an inner node of the R3 string). The
  oppoint bench converges on the same circuit.

Cause
  At 125 C with the fast models the Newton steps from a poor start drive
  single rppd segments far beyond their vmax (the R3 and R1 strings start at
  0 V while their ends do not), where the resistor model loses its
  conductance. Which runs fail changes with the code, the cut and even a
  temperature change of 1 mK, so no solver option fixes it. Options tried on
  the six A1 and A2 decks at ff_hot: the typical nodesets, none, gmin from
  1e-12 to 1e-10, more gmin and source steps, more iterations, a 1 TOhm shunt
  on every node, the KLU solver, and nodesets on 15 key nodes taken from a
  power-up run. Each left at least one deck failing.

Fix
  Each loop-gain run now starts from a power-up transient at the same corner
  and code (10 us ramp, 120 us), and every circuit node of its last point,
  resistor and thermal nodes included, is given as a nodeset. With that start
  the operating point converges on every deck. At ff_hot code 16 it gives VREF
  0.69811 V, equal to the power-up run's value.

1.8 Operating point at ff_hot, 125 C, in the rail and trim benches
------------------------------------------------------------------

Symptom
  In the first whole run the rail bench at ff_hot, 125 C, and the trim
  bench's temperature sweep at ff_hot (nominal and 6 of 30 mismatch samples)
  stopped with "Transient op failed, timestep too small" after "The
  temperature limiting function received NaN", naming the npn of the bias
  block. Separate runs of the same benches had passed.

Cause
  The npn13G2 model's self-heating network. Its thermal node starts at zero
  and, at 125 C, an early Newton step sends it to NaN, after which neither gmin
  nor source stepping recovers. The pseudo-transient fallback that sometimes
  follows can stop in an unsettled state: on the loop-gain decks it gave VREG
  0.64 V and VREF 0.47 V, a state that is no solution of the circuit.

Fix
  Self-heating is switched off on every npn13G2 (selft=0). At 2 uA and 0.7 V
  a device dissipates 1.4 uW, which its thermal resistance (about 11 kK/W at
  Nx = 1) turns into 0.016 K, or 22 uV of VBE. With it off, both failing decks
  converge by gmin stepping alone. The loop-gain decks keep their power-up
  seeds, because without them one of six still fell back to the
  pseudo-transient and its unsettled state, and the loop bench rejects a run
  whose VREF is below 0.5 V or VREG below 1.0 V.

1.9 False operating point at the start of the trim sweep
--------------------------------------------------------

Symptom
  In the whole run, 6 of 30 mismatch samples at ff_hot printed tc_ppm of
  1821 to 1943 ppm/C. On each of them VREF at 125 C, the first point of the
  sweep, was about 0.49 V, and every later point was normal.

Cause
  The first point of a DC sweep is solved from scratch. At 125 C with the fast
  models and typical nodesets, the solver fell back to its pseudo-transient
  and stopped in an unsettled state. The next point started from that state
  and found the running one.

Fix
  The sweep runs in two parts, from 25 C up to 125 C and from 25 C down to
  -40 C, so that each starts near the trim temperature, where every sample
  finds its operating point. The bench stops with an error if VREF is below
  0.5 V at any point, so a false state can no longer pass as a figure.

1.10 Rail excess taken for a unit slip
--------------------------------------

With the soft start in place the power-up benches printed vreg_excess_mv of
1 to 10 mV against a limit of 100 mV, and signoff reported the row as not
measured, taking the small value for a figure without its prefix. The three
power-up benches now list the figure as printed as it is.

1.11 Loop benches at ff_hot ran for tens of minutes
---------------------------------------------------

Symptom
  In the first whole run of this revision the loop benches at ff_hot did not
  finish: ldo_loop ran 25 minutes on its first injection, and core_loop took
  18 minutes for its twelve injections.

Cause
  At ff_hot Newton misses from the full seed of a power-up state, as it did
  before (section 1.7), so each injection fell through dynamic gmin, true
  gmin and source stepping and then the power-up transient of the
  configuration's init. The seeded decks use Sparse, because KLU refuses a
  nodeset on a node that joins rppd resistors only, and with the extracted
  core and the slope bank each of those steps became slow: a seeded op took
  50 s with the stepping skipped, against 27 s for the same transient under
  KLU with no seeds (VREF 0.695849 V both ways).

Fix
  The seeded decks skip gmin and source stepping (gminsteps=0, srcsteps=0),
  so a missed Newton goes straight to the power-up transient. The loop
  benches take no seeds and solve with KLU, so every injection's operating
  point is the power-up transient, at every corner.

1.12 CI past its 30-minute aim
------------------------------

Symptom
  A clean-clone CI run took about 39 minutes of wall time on 8 cores against
  an aim of 30, and 188 minutes of CPU went to the spec phase. The core loop
  bench took 11 to 13 minutes a corner, the noise bench up to 14 minutes
  (tt) and the model bench 3.5 to 5 minutes, each as one process.

Cause
  Every whole-circuit operating point is the 210 us power-up transient
  (section 1.11), and ngspice solves one for every analysis: an AC or noise
  analysis cannot reuse the operating point before it, because its sweep
  overwrites the solution vector. The loop decks ran an op for the started
  check and then the AC analysis, so each of the twelve injections of the
  core loop bench cost two power-ups, one after another. The noise deck ran
  five noise analyses, two of them on the lone rppd unit, and each solved the
  whole circuit again under Sparse, about two minutes at tt.

Fix
  keepopinfo keeps each AC analysis's own operating point, and the started
  check reads it, so an injection costs one power-up. Both injections of a
  loop share a deck, and the six decks of the core loop bench run two at a
  time. The noise deck runs one sweep from 0.1 Hz to 100 kHz, and its post
  script sums both bands from the spectrum with ngspice's own power-law rule
  and checks them against the sweep's total. The rppd unit has a bench of
  its own (rppd_noise), which takes under a second, so the noise bench has no
  row left and runs in ``make datasheet`` only. The model bench runs its
  circuit runs two at a time, and its AC runs read their own operating point.

  Every figure of the four benches is unchanged at tt, ss_cold and ff_hot,
  except the 10 Hz to 100 kHz noise (0.01% higher) and two fitted VREG terms
  of the model at ss_cold (0.05%), whose supply sweep moved by 1 to 2 uV
  without the op before it. The times of single runs on a shared machine are
  given in the next table in seconds. A single process has equal wall and CPU
  time, and the core loop and model benches, which now run two processes,
  are given as wall time and CPU time.

  ==========  ======  =========  =========  =========
  Bench       Run     tt         ss_cold    ff_hot
  ==========  ======  =========  =========  =========
  core_loop   before  701        707        662
  core_loop   after   181 / 350  193 / 375  189 / 363
  noise       before  836        221        203
  noise       after   199        70         68
  model       before  206        230        293
  model       after   89 / 163   90 / 166   117 / 193
  ldo_loop    before  120        not run    124
  ldo_loop    after   66         not run    62
  ==========  ======  =========  =========  =========

2 Core
======

2.1 First-cut VREF rose with temperature, 27 ppm/C
--------------------------------------------------

The first core at code 16 gave 0.6986 V at -40 C and 0.7018 V at 125 C, a
straight rise of about 19 uV/C (trim bench, tt; box TC 27.4 ppm/C against the
specification's 35 and its stretch goal of 15). R2/R1 had been set from the VBE
slope of the npn pair at a fixed 2 uA (-1.36 mV/K); in the cell Q1 runs on the
PTAT current, which flattens its VBE slope to about -1.27 mV/K, so the PTAT
part was too strong. The R2 units were shortened from 13.2 um to 12.9 um for
more CTAT current and the R3 units from 23.67 um to 23.33 um to bring code 16
back to 0.700 V. A temperature sweep of the whole circuit at tt, code 16, then
gave 0.70015 V at -40 C, 0.70028 V at 27 C and 0.70012 V at 125 C.

2.2 PWL breakpoint too hot after the TC fix
-------------------------------------------

Symptom
  After the R2/R3 change of section 2.1 the trim bench at tt gave
  t_break_c = 52.5 C, above the 30 to 50 C window of the issue (box TC
  1.58 ppm/C).

Cause
  The PWL branch turns on where alpha*IP/2 from M8 overtakes IC/2 from M9.
  With alpha = 40/23 that crossing lay too hot; the breakpoint moves by about
  4.5 C per 1% of alpha.

Fix
  M8 from 40 to 43 unit fingers (alpha = 43/23). A temperature sweep at tt
  code 16 with each width (40, 42, 43, 44 fingers) gave breakpoints of 52.5,
  43.3, 38.9 and 34.7 C, and box TC of 1.58, 2.19, 2.55 and 2.91 ppm/C;
  43 fingers puts the breakpoint near the middle of the window.

2.3 Operating point lost after the core revision
------------------------------------------------

Symptom
  With the revised core (8:1 current ratio in the npn pair, wider OTA tails,
  larger OTA pairs) the oppoint bench at tt stopped with "Transient op failed,
  timestep too small". With gmin stepping allowed the operating point after a
  change of trim code (dac bench) or at the first point of a DC sweep landed in
  the zero-current state (VREF near 1e-38 V) at codes 11 to 31.

Cause
  Newton iteration on the whole circuit does not converge from a cold start,
  and it does not converge from a neighbouring solution either: a DC sweep of
  VDD in 50 mV steps or of temperature in 1 K steps failed at every point, on
  the first circuit too. ngspice starts each operating point afresh, and gmin
  stepping then settles in whichever state it meets. The first circuit passed
  because gmin stepping happened to reach the running state.

Fix
  Every operating point that plain iteration and gmin stepping miss is taken
  from a 200 us transient with the supplies ramped over 10 us (ngspice
  optran, set once for the plain decks and the command benches). The command
  benches seed every node from a power-up transient of their own at the same
  corner and code, as the loop-gain runs did, and use one deck for each
  operating point, because the seeds serve only the first op of a deck. The
  dac bench became a command bench for this reason. The OTA loads stay at
  20/10 um, with which gmin stepping converges from the seeds. In the whole
  run the rail bench's first operating point still failed at tt, -40 C
  (gmin stepping and the transient both stopped), so the rail bench now
  powers up at 2.7 V and steps the supply to 3.6 V in a transient.

2.4 Tilt at the corners from mixed finger widths
------------------------------------------------

Symptom
  With Q1's mirror M1 drawn as 75 fingers of 4 um against 0.5 um fingers in
  M2, the nominal TC after trim was 2.0 ppm/C at tt but 39.1 ppm/C at ss_cold
  and 59.4 ppm/C at ff_hot (trim bench, no mismatch), and VREF at code 16
  moved from 0.700 V to 0.710 and 0.687 V.

Cause
  The M1 to M2 current ratio was 6.39 at tt and 7.00 at ss_cold instead of 8,
  because the narrow-width threshold shift differs between the two widths.
  In weak inversion that ratio also moves with temperature, so dVBE was no
  longer PTAT and the trim turned the error into a slope.

Fix
  M1 is 600 fingers of 0.5 um, the same finger as M2, the DAC units and the
  other PTAT copies. The ratio is then geometric, and the three corners agree
  within 4 mV at code 16.

2.5 A driven trim pin fed the core rail during power-up
-------------------------------------------------------

Symptom
  With a PMOS pull-up on trim4 (drain on the pin, well on vreg) the startup
  bench at tt gave vreg_excess_mv = 347.6: VREG reached 0.28 V at 3 us while
  the supply was still at 1 V and bias_ok held. A 250 kOhm rppd pull-up in its
  place gave 78 mV, and about 0.85 V of VREG on the 200 us ramp by estimate.

Cause
  The benches drive trim4 to 1.2 V from 1 us. The PMOS drain junction, and
  then the resistor, conducted from the pin into VREG before the pre-regulator
  could hold it.

Fix
  trim4 is pulled up by an NMOS follower from vreg, which cannot conduct while
  VREG is below the pin. An open pin rests about one threshold below VREG
  (1.07 to 1.12 V) and reads high. vreg_excess_mv is 1.5 mV at tt again.

2.6 OTA tail margin against the zero-current check
--------------------------------------------------

Symptom
  Tails and iota diodes of 4/8 um put iota at 0.286 V (tt) and 0.242 V
  (ff_hot), below the 0.3 V of the op_iota row that tells a running bias
  from a dead one.

Cause
  The wider diode runs in weak inversion, so its gate voltage falls by about
  0.19 V against the first cut's 1/8 um.

Fix
  Tails and diodes of 2/8 um: iota is 0.328 V at ff_hot, and the tail keeps
  0.239 V between its drain voltage and its saturation voltage there, against
  86 mV before.

  The crossings run (ff MOS with wcs resistors, 27 C) still put iota at
  0.2986 V, because the wcs resistors lower the bias current while the ff
  threshold is low. Tails and diodes of 2/12 um raise iota by 30 mV there
  (0.3285 V) and at least 19 mV at every other crossing, and the tail keeps
  178 mV between its drain voltage and its saturation voltage at ff 125 C
  (oppoint deck of the crossings, read with the device's vdss).

2.7 Slower settling with the larger A2 compensation
---------------------------------------------------

Symptom
  VREF settled within 1% in 90.9 us at ss_cold (limit 100 us), against
  67 us with the first core.

Cause
  a2out rides VREG, so while VREG approaches its final value A2 must move C2
  at the rate of VREG. The input error needed for that is C2 dVREG/dt / gm,
  about 4 mV on node C with 18 pF, which pulls the CTAT current and VREF along
  with VREG. The core's own DC rejection of VREG is 66 dB (core alone, VREG
  swept from 1.15 to 1.40 V).

Fix
  C2 from 18 pF to 12 pF, which keeps 59.7 to 62.7 degrees of A2 phase margin:
  87.9 us at ss_cold. The margin to the limit stays small, and the slow part
  is VREG's approach behind the reference filters.

2.8 Untrimmed spread against its window (open)
----------------------------------------------

Symptom
  VREF at code 16 over 30 mismatch samples has a sigma of 9.06, 9.08 and
  9.04 mV at tt, ss_cold and ff_hot, and the mean plus and minus 3 sigma
  spans 0.6715 to 0.7259, 0.6749 to 0.7294 and 0.6697 to 0.7239 V. The
  window of 0.670 to 0.730 V is missed by 0.3 mV at ff_hot, and the top at
  ss_cold lies 0.6 mV inside it.

Cause
  Q1 is a single npn13G2 instance, whose emitter area the kit draws with 10%
  sigma. Its error enters both dVBE and VBE1, about 6.6 mV at VREF, and the
  other sources add about 1.5 mV by hand estimate. The rest of the measured
  9 mV has not been attributed yet. The corner means differ by 5.3 mV, so
  no re-centring fits both ends of the window.

Attempts
  1. An 8:1 current ratio in the pair (dVBE 110.7 mV against 55 mV). Sigma
     fell from 13.9 to 9.1 mV.

Status
  Open in the pending list. The next step is a mismatch attribution with the
  kit's mismatch switched on one group at a time, then area where the rest of
  the spread comes from.

2.9 Whole-circuit runs with the extracted core too slow for CI
--------------------------------------------------------------

Symptom
  With the extracted core in signoff/mambra.toml the startup bench at tt ran
  12.5 min against 24 s on the schematic, and a power-up of the trim bench
  had not finished after 16 min. The startup figures themselves were sound
  (VREF 0.6973 V, settled in 68.6 us at tt).

Cause
  Two causes, found with ngspice's rusage on a 40 us and a 300 us power-up at
  tt (same time points and iterations in every variant):

  - Sparse 1.3, ngspice's default solver, filled the matrix of the extracted
    core's 1,878 coupling capacitors to 54,894 non-zeroes (6,028 without the
    capacitors), and LU factoring took 141 of the 160 s of the 40 us run.
    The earlier trial with the fingers merged kept Sparse, so it was as slow.
  - Magic extracts each 0.5 um finger as a device of its own: 1,158 PSP
    instances against about 150 in the schematic. With KLU the 300 us
    power-up still took 230 s, 202 s of it in device evaluation.

Fix
  The configuration solves with KLU (``klu`` in the options), which keeps
  6,253 non-zeroes and gives the same waveforms to the printed digit. ``make
  extract`` runs signoff's own extraction of the core and merges the parallel
  fingers that share their nets, model and size into one device with ng
  fingers and the summed areas (layout/merge_fingers.py, with tests); signoff
  simulates that netlist through the ``extracted`` key, after checking it
  against the schematic and Magic's capacitance. The kit draws one mismatch
  per instance over the total width, and ng plays no part, so a merged device
  has the sigma of its fingers together. The 300 us power-up takes 33 s, and
  the startup figures of the merged and the unmerged netlist agree within
  0.04 mV and 0.1 us at the three corners.

  Magic's npn13G2 instances carry no selft, so self-heating was on in the
  extracted core, and the power-up of one mismatch sample at ff_hot (27 C,
  code 21) stopped on a NaN of the thermal node, as in section 1.8. The merge
  step sets selft=0 on each npn13G2, as the schematic does.

  KLU stops a run on a nodeset at a node whose diagonal it has no element
  for: the pre-regulator's divider tap nd2, which joins two rppd resistors
  and nothing else, and a name that is no node. The seeded decks of the
  command benches solve with Sparse (an op and an AC sweep take seconds), and
  the power-up state is written before its reading is made.

2.10 Trimmed VREF tilted upward at every corner
----------------------------------------------

Symptom
  The first trim runs on the extracted core (R4 of four units) missed the
  own row tc_samples at every corner: 36.3, 39.6 and 40.2 ppm/C at tt,
  ss_cold and ff_hot, each on sample 2, against 35 ppm/C. The nominal
  trimmed curve rose from -40 C to about 105 C at every corner: hot minus
  cold was +1.3 mV at tt (box TC 11.4 ppm/C). Over the 30 samples of the
  schematic run, hot minus cold had a mean of +1.0 to +1.2 mV and a sigma of
  1.2 to 1.3 mV, so the samples' tilt was not centred on zero, and the worst
  sample sat on the side of the offset.

Cause
  After the trim has set the PTAT weight at 27 C, only the CTAT share of VREF
  sets the slope. That share was about 0.24% short: a CTAT change of Delta
  at 27 C, with the PTAT share trimmed back by Delta, moves the slope by
  about Delta / 156 K. One R2 unit is 1.7% of IC, about 53 uV/K of slope
  after trim, too coarse to correct it.

Fix
  R4 from four to three units in parallel (0.93 kOhm). R3 + R4 grows by
  0.21%, which the trim turns into a CTAT weight 0.21% higher, and the PWL
  lift above the breakpoint grows by a third. Trim bench on the schematic,
  nominal: box TC 2.7, 4.5 and 5.6 ppm/C (from 12.3, 14.7 and 16.4), and
  code 16 reads 0.6991, 0.7026 and 0.6972 V. Trim bench on the extracted
  core, 30 samples: worst TC 25.0 ppm/C at tt and 29.8 ppm/C at ff_hot. The
  layout changed by one resistor unit, and signoff/mambra_core.toml passes
  DRC, LVS and its row again.

2.11 VREF followed the OTA bias current
--------------------------------------

Symptom
  The model's block runs gave 1.7 mV of VREF per uA of OTA bias current at
  27 C and 2.3 mV per uA at 125 C (design review, M1), so bias-path ripple
  reached VREF as strongly as the pre-regulator's near 100 kHz. The iota_sens
  bench (core alone, 1.25 V rail, code 16, iota moved 0.5 uA either side of
  2 uA) gave 1.91, 1.52 and 2.63 mV per uA on the extracted core at tt,
  ss_cold and ff_hot.

Cause
  The core was isolated on a copy with its own bias current for each
  consumer of iota, each moved by 0.25 uA either side of 2 uA (schematic,
  1.25 V rail, code 16). Its contributions are given in the next table, in
  mV of VREF per uA.

  ==================================  ======  =======  ======
  Consumer moved                      tt      ss_cold  ff_hot
  ==================================  ======  =======  ======
  A1 tail                             1.486   1.202    2.030
  A2 tail                             0.402   0.308    0.564
  start-up sink (XMs2)                0.000   0.000    0.000
  all three                           1.892   1.510    2.598
  part through pair gate current      0.003   0.001    0.012
  ==================================  ======  =======  ======

  Each tail moved its own OTA's input error and nothing else. The input
  errors and the load's diode voltage are given in the next table, per uA.

  ==================================  ======  =======  ======
  Reading                             tt      ss_cold  ff_hot
  ==================================  ======  =======  ======
  VA - VB, A1 tail moved (uV)         -551    -444     -750
  VC - VB, A2 tail moved (uV)         +599    +458     +842
  A1 load diode voltage (mV)          -26.6   -22.5    -32.5
  pair gate current into node B (nA)  0.013   0.003    0.065
  ==================================  ======  =======  ======

  VREF moves by 2.67 mV per mV of A1 input error and by 0.66 mV per mV of A2
  input error, which accounts for each tail's row within 0.015 mV per uA.
  The error is the systematic offset of the five-transistor OTA: the tail
  current sets the source-gate voltage of the diode-connected load, while the
  output sits at the gate voltage of the core mirror that it drives, whose
  current does not depend on iota. The difference appears across the drains
  of the input pair, and the sg13_lv NMOS pair has an intrinsic gain of only
  about 50 (gds 0.22 uS against gm 11.5 uS at 0.5 uA, 16/16 um, tt), against
  about 700 for the PMOS load, so the input error is about 1/48 of the load's
  move. In weak inversion the load moves by at least n VT per uA of tail
  current over the tail current, whatever its size, so no sizing of this OTA
  reaches 0.3 mV per uA, and a cascode on the pair has no headroom at
  ss_cold with VREG at 1.1 V. The gate current of the pairs and the start-up
  sense contribute nothing that matters.

Fix
  The tails are biased from the core's own currents: A1's from a copy of IP
  (XMt1c, 20 of the 75 PTAT fingers, into the half-unit diode XMt1d), A2's
  from a copy of IC (XMt2c, 4 of the 40 CTAT fingers, into XMt2d). Each load
  then runs at a fixed ratio to the mirror that its OTA drives, so the
  systematic offset no longer moves with iota or, at first order, with
  temperature. XMt2s adds 4/75 of IP to A2's tail, because A2 would
  otherwise have no bias while its own output holds IC at zero. iota now
  biases only the start-up sink. The OTA subcircuit is unchanged.

  Tails taken from the core's currents cost loop phase, because the tail
  then follows the OTA's own output and the load mirror's pole turns that
  common-mode signal into output current near the crossover. With every
  tail on one copy of IP (two devices), A1 kept 51.7 degrees at ss_cold,
  but the nominal TC after trim rose from 2.7 to 6.5 ppm/C at tt and from
  5.4 to 8.9 ppm/C at ff_hot, because A2's load no longer tracked the CTAT
  mirror. With both tails on one copy of IC the TC at tt was 27 ppm/C.

  The iota_sens bench and its own row hold the slope at 0.3 mV per uA or
  less at every corner. The figures before and after the fix are given in
  the next table, in mV per uA.

  ======================  ======  =======  ======
  Core                    tt      ss_cold  ff_hot
  ======================  ======  =======  ======
  extracted, before       1.909   1.524    2.631
  schematic, after        0.0001  0.0001   0.0004
  ======================  ======  =======  ======

  The fix costs phase margin and power-up time. The benches re-run on the
  schematic core before and after the fix are given in the next table; the
  loop margins are the worst over codes 0, 16 and 31.

  ==============================  ==========  =========  =========
  Figure                          Corner      Before     After
  ==============================  ==========  =========  =========
  a1_pm (deg)                     tt          66.6       53.7
  a1_pm (deg)                     ss_cold     65.0       49.2
  a2_pm (deg)                     tt          60.3       56.1
  a2_pm (deg)                     ss_cold     62.8       54.5
  tc_ppm, nominal after trim      tt          2.66       3.86
  t_settle_us                     tt          70.0       73.8
  t_settle_us                     ss_cold     87.8       94.0
  vreg_excess_mv                  tt          1.5        19.1
  idd_ua                          tt          53.5       54.8
  psrr_100k_db                    tt          not run    65.3
  psrr_100k_db                    ss_cold     not run    64.2
  ==============================  ==========  =========  =========

  The later start comes from the tails, which carry no current until the
  core does. The mismatch samples of the tc_samples row, the crossings and
  the extracted core were not run with the fix.

2.12 IP in A2's tail tilted VREF after trim
-------------------------------------------

Symptom
  With the tails of section 2.11 on the extracted core, the nominal TC after
  trim rose from 2.7, 4.3 and 5.5 ppm/C to 3.9, 6.4 and 5.8 ppm/C at tt,
  ss_cold and ff_hot (trim bench, no samples), and VREG ran 33 and 91 mV
  above its command during the soft start at tt and ff_hot (startup bench).

Cause
  A review of the change found that XMt2s, 4/75 of IP into A2's tail diode,
  made A2's load current 0.1 IC + 0.053 IP, so its load no longer ran at a
  fixed ratio to the CTAT mirror. The IP share grows from -40 to 125 C
  against IC, and the systematic offset that it leaves (about 0.06 mV of
  VREF at -40 C and 0.21 mV at 125 C) is not PTAT-shaped, so the 27 C trim
  turns it into a tilt of about 0.8 ppm/C. The same review found that A2,
  with only 2 x 4/75 IP of tail current until a2out falls one threshold
  below VREG, slews a2out slowly at power-up.

Fix
  XMt2s is one 0.5 um finger (1/75 of IP), enough to keep A2 biased while
  IC is low, and a second start-up switch Ms4, like Ms3, pulls a2out down
  while nsense is low, so IC and A2's tail start with IP. On the extracted
  core the nominal TC after trim is 4.2, 5.5 and 4.8 ppm/C, A1 keeps 61.0,
  58.3 and 62.5 degrees and A2 59.0, 57.9 and 63.0 degrees, and iota_sens
  gives 0.0002, 0.0001 and 0.0006 mV per uA at tt, ss_cold and ff_hot.
  VREG still runs 29 mV (tt) and 84 mV (ff_hot) above its command on the
  10 us ramp of this revision's soft start, because the core draws up to
  93 uA while it starts at a VREG of 0.6 to 0.8 V, the pass device falls
  behind, and VREG then overtakes its command by 84 mV at 44 us (ff_hot).

2.13 Mismatch rows moved with the order of the draws (open)
----------------------------------------------------------

Symptom
  The rows judged on the 30 mismatch samples changed between runs of this
  revision, while the nominal figures stayed. With the new core devices in
  the drawn core, vref_untrimmed_range (mean plus and minus 3 sigma of VREF
  at code 16 within 0.670 to 0.730 V) gave 0.6741 to 0.7307 V at ss_cold and
  0.6683 to 0.7247 V at ff_hot, against 0.6775 to 0.7264 and 0.6722 to
  0.7209 V before. With the new bias block added as well it gave 0.6762 to
  0.7263 V, met again, but after the 27 C trim the worst samples reached
  34.9, 36.5 and 35.0 ppm/C at tt, ss_cold and ff_hot (row tc_samples,
  35 ppm/C; 34.0 ppm/C was the worst before), and the hot trim left one
  sample at ss_cold 0.78 ppm/C and one at ff_hot 0.12 ppm/C worse than the
  27 C trim alone (row tc_drop).

Cause
  The kit draws each device's mismatch in instance order, and every device
  added to the netlist changes which draw each device gets. The per-sample
  readings of the runs before and after the core change are uncorrelated at
  ss_cold (sample 2 moved from 688.7 to 723.7 mV at code 16, sample 4 from
  719.4 to 698.3 mV), and the sigma of VREF at code 16 moved from 8.2 to
  9.4 mV and back, inside the 6.3 to 9.1 mV seen from reordering alone
  (section 2.8). Each run of 30 samples is another draw of the same
  population. The untrimmed spread is held by Q1, a single npn13G2 instance
  whose area is drawn with 10% sigma (about 2.6 mV of VBE, some 7 mV of the
  sigma of VREF through both the PTAT and the CTAT share). The tilt left
  after the 27 C trim has its tail above 35 ppm/C, as the model's trim yield
  of 0.4 to 1.4% of parts says, so 30 samples include such a part in a fair
  share of draws. The slope procedure takes a code only when its predicted
  box is at least 80 uV smaller than that of code 2; on sample 30 the
  prediction missed by more than that.

Status
  The draws moved twice more in this revision, with the detector's new
  devices and with the pre-regulator's overvoltage sink. On the last draws
  the worst sample after the 27 C trim is 30.3 ppm/C (tc_samples met) and
  21.8 ppm/C after both trims, while the untrimmed spread reads 0.6679 to
  0.7308 V (vref_untrimmed_range missed, in the pending list). Both move
  with the draws and neither cause is fixed. A real fix of the untrimmed
  spread and of the tilt tail lowers Q1's share, for example by a larger
  current-density ratio in the pair, which moves the trim unit, alpha and R4
  with it; it was not tried in this revision.

Slope procedure, second attempt (tc_drop)
  The two samples that ended worse after the hot trim were both sample 30,
  with 4.5 and 4.8 ppm/C after the 27 C trim. The procedure predicted each
  code's curve from the nominal shape, and the sample's curve departed from
  that prediction by a bow through the two insertions, 148 uV at -40 C and
  -30 uV at 75 C at ss_cold. Code 1 was predicted 87 uV better than code 2
  and was 90 uV worse. Fitted as a (T - 27)(T - 125), the departure of the
  90 samples spans a = -0.006 to 0.014 uV/C2, and the corners' nominal
  curves differ from the tt shape by 0.003 uV/C2, so the bow comes from
  mismatch rather than from the corner. The 80 uV tie margin is replaced by
  a rule that needs no tuning to one draw: a code other than the first
  trim's is taken only when it beats that code for every bow within
  +-0.02 uV/C2 (about 1.5 times the widest seen) by at least 40 uV. Replayed
  on the curves of the same run (``signoff sim signoff/mambra.toml trim
  --samples 30``, 90 samples), no sample ends worse, the worst sample after
  both trims stays at 29.6 ppm/C, and 51 of 90 samples change code, against
  68 before. One case of the procedure's tests, the hot insertion taken
  first on a part nine codes from its trim with a 1% error in the step's
  growth, now keeps code 2 where the 27 C-first order takes code 4; it is
  kept as a listed miss.

3 Bias
======

3.1 bias_ok did not return to hold on a supply dip
--------------------------------------------------

Symptom
  On a dip from the corner supply to 1.8 V over 100 us, bias_ok stayed high
  at all three corners and vref_ldo stayed near 1.0 V (1007 mV at tt). The
  pre-regulator lost regulation in the dip (VREG 0.84 V, o1 1.63 V, pgate
  0 V at tt), and on the supply's return the pass device was fully on, so
  VREG peaked at 1.528 V (tt) against the 1.5 V start-up limit.

Cause
  The ready node had one pull-up, a weak PMOS with its gate on sense. While
  the multiplier runs, sense is high and that PMOS stays off, so the falling
  comparator output could open the pull-down stack but nothing pulled ready
  back up. The comparator also took vx, which the reference filter loaded
  after the release, and its divider had about 49 mV of hysteresis and a
  capacitor in the ratio of its resistors, so its ratio moved on fast edges.

Attempts
  1. The comparator output, which swings only to about 1.8 V, was restored by
     a stage with a current-source load and an inverter and drove a second
     PMOS pull-up on ready, together with a separate VBE + IR reference for
     the comparator and a divider with 150 mV of hysteresis and a matching
     capacitor to ground. On the dip the detector then held at VDD 1.94 to
     2.06 V and discharged vref_ldo, but the DC operating point from scratch
     failed on mismatch samples at tt and at the oppoint bench's tt corner,
     and at ff_hot it ended in a false state (VREG 0.70 V, VREF 0.52 V).
  2. The pull-up was made weak (0.5/10 um and 0.5/40 um) or current-limited
     from vbp, and the hysteresis switch was removed. The same trim sample
     still failed its operating point each time.
  3. Only the separate comparator reference and the new divider were kept.
     The oppoint bench at ff_hot again ended in the false state, and the psrr
     bench at ff_hot gave 0 dB.
  4. With every operating point taken from a power-up transient, the detector
     of attempt 1 was built again with the changes below, and the soft start
     of section 4.3 with it. The failures met on the way follow.

     - The supply at which the pre-regulator loses regulation was measured
       first (dropout bench, 2 mV/us): 1.87 V at ss_cold, 1.94 V at tt and
       2.18 V at ff_hot, while the old detector released at 2.24, 2.16 and
       2.11 V. The first thresholds (re-hold at vc/0.434) left 2.55 V of
       release at ss_cold on the 200 us ramp, and two of eight mismatch
       samples at ss_cold did not release with the supply steady at 2.6 V.
       The spread came from the comparator's NMOS loads (1/2 um, 5 mV
       sigma each) and the 2/4 um mirror of the comparator reference, whose
       1% current error moves vc by the IR share. The loads became 2/4 um
       and the mirror 4/8 um. Lowered thresholds then left ff_hot's re-hold
       only 22 mV above its loss of regulation, so the divider was set
       between the two: re-hold at vc/0.428.
     - vref_ldo kept 11.3 mV at the end of the slow dip at ff_hot (row
       brownout_vldo, at most 10 mV): the 1/1 um hold switch carried the
       reference branch's 1 uA with only 1.8 V on its gate at 125 C. It is
       8/1 um.
     - The divider's ratio was 0.475 above 1 MHz against 0.428 at DC (AC
       run at tt), because the rppd's own capacitance at the tap was larger
       than the hand estimate. XCB grew from 76 to 128 fF, and the ratio now
       stays within 0.3% of its DC value up to 10 MHz.
     - After the change the psrr bench printed 124 dB at 100 kHz (ff_hot).
       Its operating point was no longer found by gmin stepping and came
       from the power-up transient, and the AC analysis's own operating
       point then started with every source at zero: a second op in the
       same deck gave 0 V on every node, and so did a DC temperature sweep
       after the op (the model bench failed on its block runs with zero
       bias current). The previous bias block converged by gmin stepping.
       Eleven variants (each half of the change alone, series resistors of
       100 kOhm to 1.6 MOhm before vref_ldo, divider resistor bodies on
       vss, the hysteresis switch removed, a smaller hold switch, nodesets)
       each still needed the transient, with no pattern, as in section 1.7.
       The cause is in ngspice: the transient ramps its source factor as a
       raised cosine of time over the ramp time, and leaves it at that
       value for the end time, which is 0 for 200 us over a 10 us ramp. The
       transient now ends at 210 us, an odd multiple, and a second op in
       the same deck gives the running state again (VREF 0.69907 V at tt,
       equal to the first).

Fix
  The detector compares a divided supply against a reference of its own and
  returns ready to hold whenever the supply falls below its re-hold level,
  whether or not the multiplier still runs. Its parts are listed in the next
  table.

  ==============  ============================================================
  Part            Function
  ==============  ============================================================
  XMV1, XMV2      a copy of the multiplier current into XRV and XQV, the
                  comparator reference vc (VBE + IR, as vref_ldo)
  XRT1, XRT2,     supply divider, re-hold at vc/0.428 and release at vc/0.409;
  XRB, XCB        XRT1 is shorted by XMH1 while running
  XMH1            hysteresis switch, driven by hold
  XMT1, XMA1-4    PMOS-input comparator, vt against vc
  XMK1-4          level restore of the comparator output to good, rail to rail
  XMG5            active pull-up of ready while good is low
  XMG3            pull-down stack now gated by good
  XMW2            discharges vref_ldo in hold, 8/1 um
  ==============  ============================================================

  The divider's upper resistors sit in an n-well on vdd, so their own
  capacitance at vt goes to vdd, and XCB gives the lower leg the same time
  constant. In hold the tap of XRT1 follows vdd on fast edges, so a fast
  ramp releases near the re-hold level and never below it. On re-hold the
  pre-regulator's pre-bias is applied and XMW2 discharges vref_ldo, so every
  restart is a soft start. No clamp is placed on the pass gate.

  The supply levels of the final circuit are given in the next table. They
  come from the dropout bench (make dropout): the supply falls from 2.7 V at
  2 mV/us and returns at 5 mV/us, and a second bias block on a steady supply
  keeps the pre-regulator released, so that its own loss of regulation is
  seen while the detector under test sees the dip.

  ================================  =====  =======  ======
  Supply (V)                        tt     ss_cold  ff_hot
  ================================  =====  =======  ======
  VREG 1% low                       1.941  1.870    2.184
  o1 within 0.3 V of vdd            1.794  none     2.055
  re-hold                           2.323  2.404    2.265
  release                           2.431  2.517    2.367
  release, 200 us power-up ramp     2.444  2.530    2.379
  ================================  =====  =======  ======

  Re-hold lies 81 mV above the loss of regulation at ff_hot, the binding
  corner, and release stays below 2.6 V at ss_cold, where the 1 ms ramp
  releases at 2.513 V (make ramp-1ms). The dip rows give the next figures.

  ==================================  ======  =====  =======  ======
  Row (bench)                         Limit   tt     ss_cold  ff_hot
  ==================================  ======  =====  =======  ======
  brownout_hold (brownout), V         0.1     0.000  0.000    0.000
  brownout_vldo (brownout), mV        10      0.68   0.43     1.31
  restart_brownout (brownout), mV     50      0.52   0.00     0.64
  restart_2v2 (dip_2v2), mV           50      0.39   0.00     0.55
  restart_2v4 (dip_2v4), mV           50      0.41   0.13     3.37
  restart_2us (dip_2us), mV           50      0.00   0.00     0.00
  hold_2us (dip_2us), V               0.1     0.000  0.000    0.000
  overshoot_slow (startup_slow), mV   50      0.57   0.00     0.64
  no_rehold (hold_26), V, 8 samples   2.5     2.600  2.600    2.600
  ==================================  ======  =====  =======  ======

  The dip to 2.4 V re-holds only at ss_cold. With the pull-up on ready left
  out (fault ready_pullup) bias_ok stays at 1.8 V through the 2 us dip at
  every corner and the restart peaks 64 mV above its final value at
  ff_hot.

3.2 bias_ok returned to hold for good at the cold fast corner
-------------------------------------------------------------

Symptom
  At ff, -40 C and 3.6 V with typical passives (configuration
  signoff/mambra_crossings.toml, power-up bench, core extracted), bias_ok
  released during the ramp and the soft start began, but ready, at 0.17 V at
  10 us, rose at about 0.11 V/us. The output chain switched at 20.9 us, hold
  discharged vref_ldo, and VREG and VREF fell to 0 V and stayed there to the
  end of the run (VREF peaked at 0.168 V). The supply comparator was not
  involved: good stayed at VDD and vt sat 0.45 to 0.52 V above vc. sense was
  1.61 V. The bias block alone on the same ramp (scratch deck) ended in hold
  at ff, -40 C and 3.6 V with typical and with wcs passives (ready 2.9 and
  3.1 V), and ran at 2.7 V and at tt, -40 C and 3.3 V (ready 16 and 51 mV).

Cause
  ready was a ratioed node. It was pulled down only through a 0.5 uA sink
  from vbn (XMG4) and pulled up by a weak PMOS (XMG1) whose gate was sense,
  so XMG1 saw VDD - sense, 2.0 V here, and was never off while the part ran.
  The low level of ready was the ratio of two currents that move in opposite
  directions with the multiplier current, the supply and the temperature,
  and at cold, high supply and fast PMOS the pull-up won.

Fix
  Every node of the output path is now a logic level, and no contest on
  ready or hold depends on an analog level. The parts are listed in the next
  table.

  ==============  ============================================================
  Part            Function
  ==============  ============================================================
  XMD1, XMD2      copy of the multiplier current into sense
  XRD, XRH        2.41 MOhm and 601 kOhm to ground; XMH2 shorts XRH in hold,
                  so the release needs more current than the re-hold
  XMT2, XME1-4    PMOS-input comparator, sense against vc, tail from vbp;
                  output above
  XMF1-4          level restore to live (0.25 uA load from vbp, inverter),
                  high when the multiplier current is above the threshold
  XMJ1, XMJ2      idle, at VDD while the multiplier carries no current and
                  within 1 mV of ground when it runs; needs no bias
  XMJ3, XMJ4      inverter from idle to awake
  XMG1-6          static NAND of live, good and awake into ready; XMG5 is
                  the pull-up that returns ready to hold on a supply dip
  ==============  ============================================================

  The comparators have no tail current while the multiplier is off, so live
  and good are then undefined, and idle holds ready at VDD on its own. The
  supply comparator, its hysteresis switch, the level restore of good, the
  output chain, XMW2 and the soft start are unchanged.

  The threshold is read in a scratch deck of the bias block alone, with vbn
  forced and swept up and down, as the current of the degenerated branch
  (the voltage on XRS) against the running current of the same corner. Over
  tt, ss and ff, typical, wcs and bcs passives, -40, 27 and 125 C and 2.7
  and 3.6 V (54 points), live rises at 16 to 44 % of the running current and
  falls at 14 to 35 %, and hold releases at 17 to 44 %. On 30 fixed-seed
  mismatch samples live rises at 33 to 43 % (tt, wcs, -40 C, 2.7 V) and at
  36 to 49 % (ff, wcs, -40 C, 3.6 V). The threshold falls with temperature,
  because vc is nearly flat while the multiplier current rises.

  The switching points of the stages driven, from DC sweeps of the same
  devices at tt, ss, ff, sf and fs, -40 and 125 C, 2.7 and 3.6 V, are given in
  the next table with the levels met.

  ===========================  ===========  ==========================
  Stage driven                 Switches at  Levels of its input
  ===========================  ===========  ==========================
  XMF1 (from above)            0.48-0.71 V  above 20 mV or less at 0.8
                                            times the threshold, 2.89 V
                                            or more when running at 3.6 V
  inverters (under, idle,      1.03-1.45 V  rails within 1 mV when
  ready, ready1)                            running, idle 15 mV below
                                            VDD with no current
  NAND inputs                  1.04-1.64 V  live, good and awake at VDD
                                            when running
  ===========================  ===========  ==========================

  The runs after the change are given in the next table.

  =====================================  =================================
  Run                                    Result
  =====================================  =================================
  power-up, crossings configuration,     bias_ok at VDD from 60 us to the
  five corners, nominal                  end at every corner; VREF 0.6959
                                         to 0.7023 V
  power-up, ff, -40 C, 3.6 V, wcs,       bias_ok released to the end on
  10 samples                             every sample, VREF 0.6921 to
                                         0.7081 V
  power-up, tt, -40 C, 3.3 V,            bias_ok released to the end on
  10 samples                             every sample, VREF 0.6887 to
                                         0.7047 V
  hold_zero, three corners, 2.7 and      bias_ok at most 26 uV; with idle
  3.6 V                                  forced low (scratch deck) bias_ok
                                         rose to VDD
  supply current, tt                     55.8 uA
  =====================================  =================================

  The dip rows hold at tt, ss_cold and ff_hot: the restart after every dip
  lies within 4.2 mV of the final rail, bias_ok is at ground through the
  2 us dip, release on the 200 us ramp is at 2.433, 2.515 and 2.371 V, and
  the eight samples of no_rehold stay at 2.6 V. VREF settles in 53.2, 64.8
  and 43.8 us on the 10 us ramp. With XMG5 left out (fault ready_pullup)
  bias_ok stays at 1.8 V through the 2 us dip at tt.

4 Pre-regulator
===============

4.1 Rail jumped ahead of its command at the release of the hold
---------------------------------------------------------------

Symptom
  On a 10 us ramp at ss_cold VREG rose to 0.96 V within 3 us of the release
  while vref_ldo / 0.8 was 0.2 V, fell back to 0.43 V as the core started,
  and the core made a false start. vreg_excess_mv was 787 mV on the 10 us
  ramp and 278 mV on the 200 us ramp (ss_cold).

Cause
  The hold railed o1 and pgate to vdd, so CC held 0 V and M9 was off at the
  release. M10 then pulled pgate down with nothing to balance it, and the
  pass device turned on fully before the first stage could move o1.

Fix
  During the hold o1 and nz are held at a replica of M9 at the M10 current
  density, pgate at a replica of the pass device just below conduction, and
  VREG is held low. The design went through the steps below, each run at tt,
  ss_cold and ff_hot on the 10 us ramp (scratch decks, excess in mV).

  1. Replicas of M9 (a quarter) and of the pass device, switched in by
     bias_ok: 200 to 410. nbn, which drives about 1800 um2 of long-channel
     gates from 1 uA, settled 3 us after vbp, so the tail ran ahead of the fold
     sinks and the fold nodes sat at the tail when the hold released.
  2. A fourfold feed and diode on nbn during the hold: 200 to 400. The
     replica of M9 now settled, but CC charged through RZ (4.8 us) and the
     charging current, amplified four times by the quarter-size replica, left
     M9 3 uA short of M10 at ff_hot.
  3. nz held with o1, so CC charges through the replicas: 230 to 350. CC still
     needed about 0.8 V, 6 pC, in the 1.3 us between the start of the bias and
     the release at ff_hot.
  4. M9 from 2/4 um to 16/4 um, so its VSG at 4 uA (0.92 V at tt) lies close
     to the pass device's turn-on and CC needs only 0.24 to 0.38 V in the hold:
     38 to 66. The 200 us ramp still gave 250 mV at tt and ss_cold, because the
     bias starts at 1.2 to 1.5 V of supply, where the PMOS switch on pgate did
     not conduct and CC dragged pgate down.
  5. Transmission gates on o1, nz and pgate, and an NMOS holding VREG low
     during the hold: 1 to 8 on both ramps.

  With the output capacitor and reference filter of section 4.2 the power-up
  benches give vreg_excess_mv of 1.5, 1.1 and 2.1 (10 us ramp), 2.6, 1.1 and
  4.2 (200 us ramp) at tt, ss_cold and ff_hot, and 1.0 and 1.4 on the 1 us ramp
  at ss_cold and ff_hot. VREG then lags its command through the soft start.

4.2 Supply rejection dipped between 100 kHz and 1 MHz
-----------------------------------------------------

Symptom
  The rejection fell to 45.6 dB at 316 kHz (tt, 3.3 V) and 45.2 dB at
  316 kHz (ff_hot, 3.6 V), against 50 dB from 100 kHz to 10 MHz.

Cause
  The pre-regulator loop crossed over at 325 kHz, where VREG rejected only
  31 dB, and the core rejects VREG ripple least near the same frequency
  (20.5 dB at 316 kHz, run with VREG from an ideal source). The path from vdd
  to VREF through the bias block alone gave 51.7 dB there and added in phase.
  vref_ldo also carried -40 dB of supply ripple above 30 kHz, coupled from
  bias_ok through the gate of the bias block's dump switch.

Fix
  The output capacitor grows from 20 pF to 67.5 pF (eight MIM devices of
  5625 um2), which moves the crossover to 130 kHz with 68 to 71 degrees of
  phase margin, and a 1 MOhm, 5 pF filter (32 kHz) feeds vref_ldo to the
  input pair. Runs that changed the result by 1 dB or less: CC of 6 pF and
  10 pF, 0.5 pF from pgate to vdd, 0.5 pF from o1 to vdd. The worst rejection
  in the band is now 52.1 and 52.3 dB (tt), 52.7 and 52.8 dB (ss_cold) and
  50.8 and 51.5 dB (ff_hot) at 2.7 and 3.6 V, near 250 to 280 kHz. With 20 uA
  more load on VREG and the post-filter resistor doubled (scratch decks) the
  band holds 54.4 dB at ff_hot and the phase margin is 82 degrees.

4.3 Soft start with a slow tail
-------------------------------

Symptom
  VREF settled within 1% in 85.3 us at ss_cold, 15 us inside the limit.
  vref_ldo approached its final value as a slow exponential (0.90 V at 60 us,
  1.01 V at 100 us, 1.045 V at the end, ss_cold), and VREF followed VREG's
  tail (section 2.7).

Cause
  The power-up waveforms at ss_cold showed a time constant of about 28 us in
  the last 10% of vref_ldo, against about 10 us for the bias block's filter
  alone. The reference reached the input pair through a ladder: vx, whose
  source resistance is R2 and the npn (about 0.4 MOhm), the bias block's 1.76
  MOhm and 5.5 pF filter, then the pre-regulator's own 1.1 MOhm and 5.5 pF
  filter. Its Elmore delay is about 30 us. vx itself sat 55 mV below its final
  value at 40 us while it charged the filter, which also moved the old
  comparator's threshold (F9).

Fix
  The filter resistor and the dump switch in series with it are removed,
  and XCF (5 pF) sits on the reference node itself. At the release the
  branch current (1 uA) charges XCF as a ramp of about 0.2 V/us, which ends
  in the plain RC of R2 and XCF (1.8 us) once the npn conducts. The
  pre-regulator's input filter, whose only task was to keep the dump
  switch's coupling of bias_ok out of the loop, is removed with that switch.
  VREG now reaches 1% of its final value about 30 us after the release at
  ss_cold. The steps were run on the 10 us ramp at ss_cold:

  - XCF of 10 pF, with the pre-regulator's filter kept: VREF was still
    11 mV below its final value at 70 us (waveform).
  - XCF of 10 pF, filter removed: settled in 64.0 us.
  - XCF of 5 pF, filter removed: settled in 59.1 us.

  The settling times of the final circuit are given in the next table, in
  us from the start of the ramp (extracted core, bias block and
  pre-regulator as schematics).

  ==========  =====  =======  ======  =====
  Ramp        tt     ss_cold  ff_hot  Limit
  ==========  =====  =======  ======  =====
  1 us        42.7   51.5     35.8    101
  10 us       48.5   59.1     40.7    70
  200 us      188.8  236.2    166.4   300
  1 ms        -      979.6    -       -
  ==========  =====  =======  ======  =====

  The rail peak stays within 0.7 mV of its final value on every ramp, and
  VREG's excess over its command is at most 10.4 mV (1 us ramp, ff_hot),
  because the hold switch's charge pulls vref_ldo about 4 mV below ground
  at the release. The supply current at tt is 54.6 uA (53.5 uA before).

  The filters also attenuated supply ripple on the reference, and the
  supply rejection lost 5 to 6 dB near 100 kHz. The figures before the
  change (the results table of the last full run) and after it are given in
  the next table, psrr_100k at 2.7 V and the band minimum over 2.7 and
  3.6 V.

  ==========================  ===========  ===========  ===========
  Figure (dB)                 tt           ss_cold      ff_hot
  ==========================  ===========  ===========  ===========
  psrr_100k, before           59.9         60.2         58.0
  psrr_100k, after            54.7         54.0         54.0
  psrr_band minimum, before   57.4         57.7         55.0
  psrr_band minimum, after    52.4         52.6         50.7
  ==========================  ===========  ===========  ===========

  The binding rows (45 and 50 dB) hold, and the 55 dB stretch row is missed.
  vref_ldo carries -40 dB of supply ripple at 100 kHz (ff_hot, 3.6 V)
  without the dump switch too. A second 5 pF on vref_ldo gave 1.6 dB more at
  100 kHz (ff_hot, 3.6 V) and 2.1 dB more at 178 kHz, for 64.1 us of
  settling at ss_cold, and was not kept.

4.4 Supply rejection lost with the reference filters
----------------------------------------------------

Symptom
  With both reference filters removed for the soft start of section 4.3,
  psrr_100k fell to 54.0 to 54.7 dB and the band minimum to 50.7 dB at
  ff_hot, 0.7 dB from its 50 dB row, and the 55 dB stretch row was missed.

Cause
  vref_ldo carries the supply ripple that the reference branch's cascoded
  current source lets through (-40 dB at 100 kHz, ff_hot, 3.6 V), and with
  no filter it reached the amplifier's input directly. The slow tail of
  section 4.3 came from the series ladder of two filters behind the npn's
  source resistance, not from the pre-regulator's filter alone.

Fix
  The pre-regulator's input filter is put back at half its capacitance:
  XRFL of 1 MOhm and XCFL of 2.5 pF, a pole near 64 kHz on the input pair's
  gate, outside the loop. The figures on the 10 us ramp and at 2.7 V
  (whole circuit, core extracted with the tail change of section 2.12) are
  given in the next table.

  =========================  =====  =======  ======
  Figure                     tt     ss_cold  ff_hot
  =========================  =====  =======  ======
  psrr_100k (dB)             61.9   60.2     60.9
  psrr_band minimum (dB)     61.4   59.8     60.1
  settle (us)                54.0   66.0     44.4
  vreg_excess (mV)           6.0    5.2      6.5
  =========================  =====  =======  ======

  With the full 5 pF the band minimum was 61.5 dB at ss_cold, but VREF
  settled in 71.7 us there, over the 70 us of its own row.

4.5 Rail overshoot at the cold fast crossing with wcs passives
-------------------------------------------------------------

Symptom
  Once the detector stayed released at ff, -40 C and 3.6 V (section 3.2),
  VREG peaked at 1.61 V with wcs passives (row vreg_peak_crossing of
  signoff/mambra_crossings.toml, at most 1.5 V), and at 1.34 to 2.56 V on 10
  fixed-seed mismatch samples at the same point, seven of them above 1.5 V.
  With typical passives the nominal run peaked at 1.33 V, and at tt, -40 C
  and 3.3 V the 10 samples stayed within 1.28 to 1.34 V. Every run ended with
  VREG at 1.25 to 1.32 V and VREF within 0.692 to 0.708 V.

Cause
  The soft start brings vref_ldo from 0.5 V at 12 us to 1.02 V at 30 us.
  From 18 us VREG lags its command (vref_ldo / 0.8) and creeps from 0.78 to
  1.0 V until 33 us. In that window node A sits at 0.83 to 0.84 V, M1 is in
  triode and A1 pulls a1out down to about 0.5 V (0.94 V when running), so
  every PMOS copy of IP conducts hard and the core acts as a clamp on VREG.
  The supply current climbs from 27 to 108 uA while pgate winds down from
  2.38 to 1.27 V. When VREG passes about 1.0 V, A1 regains control, a1out
  rises to 1.27 V within about 3 us and the core's current collapses. The
  pass device still carries about 100 uA and charges the 67.5 pF to 1.61 V
  before the first stage, which moves pgate by about 0.25 V/us (2 uA into
  CC), can pull pgate back. On the worst sample (seed 6) the window lasts until
  52 us, pgate falls to 0.14 V, the supply current reaches 244 uA, and VREG
  then rises by about 1 V/us.

  The peak follows the core's excess current and the loop's recovery time,
  as the scratch runs of the nominal circuit in the next table show.

  =======================================  ==========
  Change                                   VREG peak
  =======================================  ==========
  none                                     1.61 V
  soft start twice as slow (XCF 10 pF)     2.51 V
  soft start twice as fast (XCF 2.5 pF)    1.44 V
  output capacitance doubled               1.34 V
  typical passives                         1.33 V
  =======================================  ==========

Fix
  An overvoltage sink in the pre-regulator takes the pass device's excess
  current while VREG is more than 2% above its command, and unwinds the
  second stage at the same time. The parts are listed in the next table.

  ==============  ============================================================
  Part            Function
  ==============  ============================================================
  XRD2A, XRD2B    XRD2 split into 10.4 kOhm and 113 kOhm, so ntap sits at
                  0.783 VREG and fb stays at 0.8 VREG
  XMOT            comparator tail, 1 uA from vbp
  XMO1, XMO2      PMOS pair, ntap against vrf, 8/2 um (1.6 mV offset, sigma)
  XMO3, XMO4      NMOS mirror load, 4/2 um
  XMOD            diode on the output ov, which carries the pair's excess
                  current once ntap passes vrf
  XMS             160 times XMOD, sink on VREG
  XMU             two times XMOD, sink on o1, which turns XM9 on and lifts
                  pgate
  XCW10-12        wire loads on ntap, otail and ov
  ==============  ============================================================

  In normal operation ntap lies 2% of VREG (21 mV) below vrf, against about
  7 mV (3 sigma) of offset in the error amplifier's pair and the comparator
  together. XMO4 then takes the whole of XMO2's current, ov rests at 50 to
  55 mV and XMS and XMU are off. While hold is asserted both inputs are at
  ground and ov can rise for a moment as the bias starts (0.78 V from 7.3 to
  7.9 us at ss_cold). The sink then only helps XMV1, which holds VREG low.

  The design went through the steps below (scratch decks, nominal run at ff,
  -40 C, 3.6 V with wcs passives, and the worst samples).

  1. Comparator output straight on the sink gate (XMS 2/1 um) and a 1 uA
     sink on o1: a limit cycle between 1.17 and 1.39 V to the end of the run,
     with 80 to 90 uA of supply current. The sink pulled VREG below its
     command on every cycle, so the main loop saw no mean error and never
     unwound.
  2. Output loaded by XMOD, with the sink and the unwind mirrored from it
     (pair 8/4 um, mirror 2/8 um): 1.382 V, no limit cycle, 1.334 to 1.443 V
     on the 10 samples.
  3. Sink of 320 or 400 times XMOD: 1.386 V with ringing, 1.446 V on the
     worst sample.
  4. Unwind of eight times XMOD: 1.400 V.
  5. 0.5 pF and 1 pF from VREG to ov: 1.515 and 1.549 V.
  6. Tail of 2 uA: 1.386 V. With it, the trip at 1.5% gave 1.449 V and a
     sink of 640 times 1.534 V on the worst sample, where the core lost its
     operating point.
  7. Pair 4/2 um and mirror 2/2 um, which shorten the comparator's delay:
     1.362 V, and 1.416 V on the two worst samples (1.451 and 1.452 V
     before).

  The runs after the change are given in the next table (configuration
  signoff/mambra_crossings.toml, power-up bench, core extracted, bias block
  and pre-regulator as schematics).

  ===============================  ==========  ==========  ==========
  Corner                           VREG peak   VREG final  VREF
  ===============================  ==========  ==========  ==========
  ff_cold_high                     1.315 V     1.302 V     0.6992 V
  ff_cold_high_wcs                 1.362 V     1.286 V     0.7023 V
  tt_cold_high                     1.312 V     1.312 V     0.6989 V
  ss_cold_high                     1.306 V     1.306 V     0.7018 V
  ff_hot_low                       1.230 V     1.230 V     0.6958 V
  ff_cold_high_wcs, 10 samples     1.323 to    1.256 to    0.6836 to
                                   1.421 V     1.315 V     0.7211 V
  ===============================  ==========  ==========  ==========

  Every sample stays below 1.5 V, by 79 mV at worst, but the peak lies up
  to 162 mV above the final VREG, against the 50 mV of the power-up budget.
  The remainder is the comparator's delay, about 0.13 us from the trip to
  the sink's conduction, against an edge of up to 1 V/us, and it is set by
  the core's current below its headroom. Holding the core's mirrors off
  until VREG has its headroom would remove that current and was not tried.
  The new devices come before the core in the order of the mismatch draws,
  so the samples are not the draws of the symptom above (section 2.13).

  In normal operation the sink is off, and the rows of signoff/mambra.toml
  that the power-up, ramp, dip, rail, supply rejection, loop and operating
  point benches judge hold at tt, ss_cold and ff_hot. The figures nearest
  the change are given in the next table.

  ==================================  ======  =======  ======
  Figure                              tt      ss_cold  ff_hot
  ==================================  ======  =======  ======
  settling, 10 us ramp (us)           53.2    64.8     43.8
  VREG excess over command (mV)       8.1     7.3      8.8
  restart above final, 2 us dip (mV)  0.0     0.0      0.9
  restart above final, 2.4 V (mV)     0.4     0.1      4.2
  ldo_pm (degrees)                    64.2    63.4     68.1
  psrr_band minimum (dB)              61.2    59.5     60.1
  supply current (uA)                 56.8    45.0     77.4
  ==================================  ======  =======  ======

  The comparator adds 1.0 uA to the supply current at tt (55.8 uA before).

  A review of the sink found its window of 21 mV near 4 sigma of the
  offsets of both amplifiers (design review, R3). The trim bench's DC sweeps
  confirmed it: with the 4/2 um pair and the 2/2 um load, the sink's gate ov
  rose to 0.339 V on one of 30 samples at ss_cold (row sink_off, at most
  0.3 V), where the comparator is close to its balance. The pair was made
  8/2 um and the load 4/2 um, which brings ov on that sample to 0.127 V and
  the nominal peak at ff, -40 C, 3.6 V with wcs passives to 1.371 V. A trip
  at 4.4% with the small comparator gave 0.098 V and 1.390 V, and the larger
  comparator was kept for the lower peak.

5 Model
=======

5.1 Core-alone fit missed the whole circuit at 125 C
----------------------------------------------------

Symptom
  A model fitted to the core alone (1.25 V rail, 2 uA bias, codes 8, 16 and
  24) missed the whole circuit's sweep at code 16 by up to 1.06 mV at 125 C
  (tt), while a fit to the whole circuit's own sweeps came within 26 uV.

Cause
  The core's VREF depends on its OTA bias current by about 1.7 mV per uA at
  27 C and 2.4 mV per uA at 125 C, and the bias block's current moves with
  temperature (design review, M1). The rail matters less: 3.3 mV per V, and
  VREG moves by 0.1 V from -40 to 125 C.

Fix
  The model has a bias-current term and a rail term. The bench fits the
  core's sensitivity to each from core-alone runs with the bias current moved
  by 0.5 uA and the rail by 50 mV, and the current and rail that the chip
  gives the core from a run of the bias and the pre-regulator loaded by the
  core, with an ammeter on iota. The largest error is 0.21, 0.24 and 0.22 mV
  at tt, ss_cold and ff_hot.

5.2 Supply rejection of the model too high below 1 kHz and near 100 kHz
-----------------------------------------------------------------------

Symptom
  With the pre-regulator's rejection times the core's, the model gave 157 dB
  at 10 Hz against the circuit's 124 dB, and 64.8 dB at 100 kHz against
  60.6 dB (tt).

Cause
  Supply ripple also reaches VREF through the bias current into the core,
  and near 100 kHz that path is as large as the pre-regulator's.

Fix
  A third network in the model, fitted from the bias current's response to
  the supply (ammeter on iota) times the core's response to its bias current.
  At tt the model is within 0.2 dB of the circuit at 1 kHz and 100 kHz; at
  ss_cold and ff_hot it is within 3 dB.

5.3 Rational fit that did not settle
------------------------------------

Symptom
  The fit of the core's rail response stopped with "rational fit did not
  settle in 100 pole relocations" on the circuit at tt.

Cause
  Pole relocation can cycle between near-equal pole sets, so the change of
  the error never falls below its threshold.

Fix
  The fit keeps the best pole set of the relocations, and the residual bound
  of 1.5 dB and 10 degrees decides whether it will do, as for a fit that
  settles.

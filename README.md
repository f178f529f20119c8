# Mambra

Mambra is a 0.700 V bandgap reference hard macro for a power-management chip on
IHP SG13G2. It runs from a shared 2.7 to 3.6 V rail over -40 to 125 C. A
supply-independent beta multiplier biases a 1.25 V pre-regulator, and the
pre-regulator supplies a Banba current-mode core with piecewise-linear (PWL)
curvature correction above about 40 C. A 5-bit trim of the PTAT weighting,
brought out on five pins, sets VREF to 0.700 V in steps of about 2.6 mV.

Every block is a SPICE subcircuit written by hand, and the whole circuit is
simulated at transistor level in ngspice with the kit's models. The core is not
drawn yet, so every figure below comes from the schematic.

## 1 Block diagram

```
   vdd (2.7 to 3.6 V)
    |
    +-----------------------------+
    |                             |
+---+----------------------+  +---+-----------------------+
| mambra_bias              |  | mambra_ldo                |
| beta multiplier          |  | folded-cascode amplifier, |
| VBE + IR reference       |->| PMOS common source,       |
| bias_ok detector         |  | sg13_hv pass device       |
+---+----------------------+  +---+-----------------------+
    |  iota       vref_ldo, vbp,  |  vreg (1.25 V)
    |             bias_ok         |
+---+-----------------------------+-------------------------+
| mambra_core                                               |
| npn pair 1:8, A1 and A2 (mambra_ota), PTAT and CTAT       |
| mirrors, PWL branch, 5-bit DAC, 500 kOhm + 10 pF filter   |----> vref (0.700 V)
+---+-------------------------------------------------------+
    |
  trim4..trim0 (1.2 V logic, static)
```

The pins are listed in the next table.

| Pin          | Direction | Level                         | Function                               |
|--------------|-----------|-------------------------------|----------------------------------------|
| vdd          | supply    | 2.7 to 3.6 V                  | shared rail, carries switching ripple  |
| vss          | ground    | 0 V                           | substrate and return                   |
| trim4..trim0 | input     | 1.2 V CMOS (1.08 to 1.32 V)   | PTAT weighting, binary, code 16 is nominal |
| vref         | output    | 0.700 V                       | drives gates only, 2 pF load in every bench |

## 2 Results

The table below holds the figures of one whole run, `signoff run
signoff/mambra.toml`, on the schematics of mambra_bias, mambra_ldo and
mambra_core (with mambra_ota), at the corners tt (3.3 V, 27 C), ss_cold (2.7 V,
-40 C, passives and npn wcs) and ff_hot (3.6 V, 125 C, passives and npn bcs).
Each row names its bench, and each cell holds the worst value at that corner.
The rail rows take the worst of -40, 27 and 125 C, the PSRR rows are taken at
2.7 V, and vref_trim gives the range over 30 mismatch samples. A row marked
stretch gates nothing, and a dash marks a corner at which the row is not
judged. The rows from vreg_peak_slow down are the project's own, added by
the design reviews and the operating-point checks. The brownout rows show an
open fault of the bias-ready detector, which does not return to hold on a
slow supply dip to 1.8 V (the restart itself stays within the rail limit).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| vref_typ | 0.695 to 0.705 V | 0.7004 | - | - | startup | met |
| vref_mid | 0.68 to 0.72 V | 0.7004 | 0.703 | 0.6982 | startup | met |
| settle | <= 100 us | 38.08 | 47.57 | 32.36 | startup | met |
| vreg_peak | <= 1.5 V | 1.262 | 1.306 | 1.23 | startup | met |
| idd | <= 90 uA | 38.72 | - | - | startup | met |
| vreg_min | >= 1.1 V | 1.214 | 1.205 | 1.23 | rail | met |
| vreg_max | <= 1.4 V | 1.312 | 1.306 | 1.323 | rail | met |
| line | <= 0.3 mV | 0.001786 | 0.001527 | 0.001981 | rail | met |
| psrr_1k | >= 70 dB | 108.9 | 111 | 105.8 | psrr | met |
| psrr_100k | >= 45 dB | 55.86 | 54.8 | 56.63 | psrr | met |
| psrr_100k_stretch | >= 55 dB | 55.86 | 54.8 | 56.63 | psrr | stretch, missed at ss_cold |
| ldo_pm | >= 50 deg | 61.81 | 62.7 | 63.13 | ldo_loop | met |
| a1_pm | >= 45 deg | 69.12 | 66.44 | 71.48 | core_loop | met |
| a2_pm | >= 45 deg | 53.74 | 56.59 | 52.97 | core_loop | met |
| vref_trim | 0.697 to 0.703 V | 0.6986 to 0.7013 | 0.6985 to 0.7011 | 0.6987 to 0.7011 | trim | met |
| vref_untrimmed | printed only, mean +- 3 sigma V | 0.655 to 0.740 | 0.659 to 0.744 | 0.653 to 0.738 | trim | printed |
| span | >= 77.5 mV | 80.86 | 80.72 | 81.07 | dac | met |
| step_min | >= 1.25 mV | 2.6 | 2.596 | 2.606 | dac | met |
| step_max | <= 3.75 mV | 2.616 | 2.611 | 2.623 | dac | met |
| tc | <= 35 ppm/C | 2.605 | 2.895 | 9.826 | trim | met |
| tc_stretch | <= 15 ppm/C | 2.605 | - | - | trim | stretch, met |
| model_err | <= 1.5 mV | not built | - | - | model | open, pending |
| vreg_peak_slow | <= 1.5 V | 1.263 | 1.306 | 1.233 | startup_slow | met |
| vref_slow | 0.68 to 0.72 V | 0.7004 | 0.703 | 0.6982 | startup_slow | met |
| bias_release | >= 1.9 V | 2.164 | 2.241 | 2.107 | startup_slow | met |
| brownout_hold | <= 0.1 V | 1.8 | 1.8 | 1.8 | brownout | missed, pending |
| brownout_vldo | <= 10 mV | 1007 | 1039 | 983.6 | brownout | missed, pending |
| vreg_peak_brownout | <= 1.5 V | 1.268 | 1.309 | 1.276 | brownout | met |
| vref_brownout | 0.68 to 0.72 V | 0.7004 | 0.703 | 0.6982 | brownout | met |
| t_break | 30 to 50 C | 38.9 | - | - | trim | met |
| op_bias | >= 0.5 V | 1.027 | 1.066 | 1.01 | oppoint | met |
| op_iota | >= 0.3 V | 0.42 | 0.4413 | 0.4321 | oppoint | met |
| op_vreg | 1.1 to 1.4 V | 1.262 | 1.306 | 1.23 | oppoint | met |
| op_vref | 0.68 to 0.72 V | 0.7004 | 0.703 | 0.6982 | oppoint | met |

The tc row judges the nominal run. On the mismatch samples tc_ppm reaches
46.2 ppm/C at tt, 44.0 at ss_cold and 53.3 at ff_hot, above 35 ppm/C on one or
two samples of 30 at each corner, and this is kept open. The PWL breakpoint
lies at 45.4 C at ss_cold and 33.2 C at ff_hot.

Rows that are not met, and parts that are not built yet (the Verilog-A model,
the core layout and its extraction, the planted faults), are listed in
`signoff/pending` with their reasons. The design notes give the core ratios
and the runs that set them, the design review keeps the review findings with
the figures that cover them, and the failure notes keep each design failure
with its cause and fix.

## 3 Sign-off

The sign-off tool `signoff` is needed to check this IP. It runs the benches at
the three corners, with 30 fixed-seed mismatch samples for the trim rows, and
holds every figure to the specification's limits. The last line of a run is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the present state.

## 4 Set-up

The machine needs ngspice, `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make and Python 3. On a fresh machine two commands do the work:

```
make sim BENCH=startup CORNER=tt    # power-up bench at typical, prints vref_v
make check                          # pytest, signoff run on each configuration, pending list
```

`.ci/run` installs make and the Python packages of `requirements.txt` and then
runs `make check`. Other targets run one bench at one corner (`make sim
BENCH=NAME CORNER=NAME`), the npn pair at the three corners (`make npn-pair`)
and the 1 us supply ramp at ss_cold and ff_hot (`make ramp-1us`), whose
outputs are kept in `doc/records/`. `make rules` measures LU.b and the
wide-metal spacing rules on `build/layout/mambra_core.gds` with the project's
own script, which counts only contacted substrate ties and requires every part
of an N+ area to lie within 20 um of one. It stays out of `make check` until
the core layout is drawn.

## 5 Files

The project is laid out as shown in the next table.

| Path        | Contents                                                    |
|-------------|-------------------------------------------------------------|
| design/     | one subcircuit a block, and the top level mambra            |
| benches/    | ngspice decks of the benches                                |
| mambra/     | trim procedure, box-method TC, loop-gain and command benches |
| layout/     | rule measurement of LU.b and wide-metal spacing             |
| signoff/    | configuration, locked limits and the pending list           |
| tests/      | pytest tests, with their inputs in tests/cases/             |
| doc/        | design notes, design review, failure notes, run records     |

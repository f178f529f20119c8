..
   ----------------------------------------------------------------------------
   layout.rst  floorplans and checks of the drawn blocks
   ----------------------------------------------------------------------------

==========================
Mambra layout
==========================

1 Floorplan
===========

The core (cell mambra_core) is drawn by a Python script with the kit's KLayout
PCells and written as build/layout/mambra_core.gds by ``make layout``. Device
counts and sizes are constants at the top of the script and follow the
schematic. The cell is built from rows of devices stacked from bottom to top,
each row holding one kind of device, as listed in the next table.

==================  ===========================================================
Row                 Contents
==================  ===========================================================
Capacitors          C5 as two MIM devices (vref to vss), C2 as two (a2out to nc)
Resistors           R1 to R4 units interleaved with a dummy at each end, R5
                    units and their dummies beside them
npn                 Q1 in the centre of a 3 by 3 array, the eight Q2 around it
OTA pairs           A1 and A2 input pairs in ABBA order, dummies at the ends
OTA loads           A1 and A2 mirror loads in ABBA order, dummies at the ends
Bias                iota diodes, both OTA tails and their bias diodes, M7c
                    and M8c
Small NMOS          start-up sink, open-pin pulls, trim and slope buffers
PWL sink            M7 and M8 interleaved, dummies at the ends
PTAT copies         M1, M2, M4, the DAC units, M6 and Ms1 interleaved on gate
                    a1out, dummies at the ends of every row
CTAT copies         M3, M5 and M9 interleaved on gate a2out, dummies at the ends
Small PMOS          trim and slope buffers, steering switches, slope gate
                    switches
PWL copy            the two M10 units in the middle of the seven M11 slope
                    units, placed symmetrically by weight (4, 2, 4, M10, 1,
                    M10, 4, 2, 4), dummies at the ends
Start-up            Ms3 in a well of its own, tied to a1out
==================  ===========================================================

Units of one array are spread evenly along its rows, so that every device
has the same share of each part of the array. A series resistor alternates
its ends from unit to unit, so that each inner node joins two units on the
same side of the row. Every dummy has its gate, source and drain on its own
supply (or both ends of a resistor on vss), and LVS drops it.

2 Routing
=========

Each row has a channel above it, which takes the sources, drains and upper
resistor and capacitor ends, and one below it, which takes the gates and the
lower ends. A pin rises on Metal2 to a Metal3 track of its net. A net that is
seen in more than one row, and every port, has a Metal2 trunk at the left
edge of the cell, which all its tracks reach. The two channels of one row are
not joined otherwise, so a series chain must end on the side of the row where
the next chain begins. The port labels are placed on
these trunks (Metal2 text). Tracks within a channel are assigned left to
right, so that nets whose spans do not overlap share a track. The npn
emitters are joined on a Metal3 line through each npn row.

The tracks of a channel follow the order of the trunks. Node B takes the
first track, next to the devices, with vreg beside it, and node A comes after
vreg. Both nodes run through every row of the PTAT array, and in name order
their tracks lay side by side with about 0.8 pF between them. In this order
node B couples mainly to vreg, and the two nodes share less than 30 fF.

3 Substrate and well ties
=========================

Every NMOS and npn row has a contacted ptap strip along its upper edge, and
every PMOS row an ntap strip inside its well. The npn13G2 ring of pSD has no
contacts and does not count as a tie. The rule script of the project
(``make rules``) measures every part of the N+ area against the contacted
ties.

4 Checks
========

The results of ``signoff run signoff/mambra_core.toml`` and ``make rules`` on
the drawn core are listed in the next table. The core alone is simulated from
a 1.25 V rail with 2 uA into iota and the trim pins at code 16 (testbench
core_alone).

==========================  ===================================================
Check                       Result
==========================  ===================================================
DRC (kit KLayout deck)      no errors
LVS (Magic and netgen)      matches
LU.b, wide-metal spacing    no violations
Planted faults              an OTA input drawn with its gate on the wrong net,
                            caught by LVS; npn rows without tie strips, caught
                            by the rule script only
VREF of the core alone      0.6989 V (tt), 0.7016 V (ss_cold), 0.6953 V
                            (ff_hot), limits 0.680 to 0.720 V
Size                        429.8 um by 620.6 um
Wiring capacitance          15.0 pF over all nets, extracted by Magic
==========================  ===================================================

The schematic of the core carries no wire loads, because LVS refuses the
kit's cparasitic element as ideal. The picture of the layout in the doc
folder is generated from the GDS by ``make layout-png``.

5 Pre-regulator
===============

The pre-regulator (cell mambra_ldo) is drawn by a second script in the same
way, from the kit's sg13_hv PCells, with the rows, channels, trunks and tie
strips of sections 2 and 3, which both scripts take from one module
(layout/kit.py). It measures 411.1 um by 365.2 um. Two rows of MIM
devices take nearly half of that area, most of it for the 67.5 pF output
capacitor. The matched groups are placed as listed in the next table.

==================  ===========================================================
Group               Placement
==================  ===========================================================
Input pair          XM1 and XM2 as four units each (two 5 um fingers) in the
                    order ABBA BAAB, every unit in an n-well of its own with an
                    ntap on its source, a dummy unit on vss at each end
Overvoltage         XMO1 and XMO2 as two 2 um units each in ABBA order, in the
comparator          row of the input pair, every unit in an n-well of its own
                    tied to otail, a dummy unit on vss at each end
Overvoltage         XMO3 and XMO4 as two 1 um units each in ABBA order with
mirror and sink     dummies at the ends, followed in the same row by XMU, XMOD
                    and XMS side by side, XMS as one device of four 2 um
                    fingers
Source resistors    XRS1 and XRS2 as ten 61 um units each in ABBA order,
                    below the pair, a dummy at each end
Fold sinks          XM3 and XM4 as two 4.5 um units each in ABBA order,
                    dummies at the ends
Mirror load         XM7 and XM8 as two 1 um units each in ABBA order, dummies
                    at the ends
Divider             20 um units, twelve each for XRD1, XRD3, XRD4 and XRD5,
                    one for XRD2A and eleven for XRD2B, in the order
                    1 2 3 4 5 5 4 3 2 1 six times, where 2 stands for XRD2A
                    and XRD2B together and XRD2A takes the place next to the
                    centre, 20 um dummies at the ends
Other resistors     XRFL as 30 units of 64.1 um, XRL as 8 units of 60 um, XRZ
                    as 20 units of 59 um in an n-well on vdd with an ntap at
                    each end, dummies at the ends of every group
Capacitors          XCO1 to XCO8 at 75 um by 75 um (5625 um2, the largest MIM
                    device that the kit allows), XCC and XCFL beside them
==================  ===========================================================

Every long resistor is a chain of straight units of one rppd PCell with no
bend. The schematic keeps each resistor as one instance, because LVS merges
the series units and compares their summed length. Every section of the
divider is a whole number of 20 um units, so the feedback point and the
comparator's tap (ntap, at 0.783 of VREG) keep their ratios whatever the
resistance at the unit ends. XMOT is placed in the PMOS row with the other
devices on vbp.

Trunks and tracks follow a fixed order. The loop input fb comes first, then
vss, the filtered reference vrf, the pair's tail, sources and drains, and
vreg. Nets that follow vdd (o1, pgate, vbp, bias_ok) come last, next to vdd.
In port-first order fb and the fold node f1 lay beside vdd with 21 fF and
18 fF to it, and the whole circuit lost about 5 dB of supply rejection near
250 kHz. The pair's dummies sit on vss for the same reason. The nets of the
overvoltage sink (ntap, otail, od1, ov) take the middle of the order. With
this order the psrr testbench at tt gives a band minimum of 59.2 dB (at
316 kHz) with the extracted pre-regulator, against 61.4 dB with its
schematic, and 68.5 dB against 61.9 dB at 100 kHz. These runs gave
mambra_ldo its layout and extracted netlist in a copy of the main
configuration, which itself still simulates the schematic. They were made
before the overvoltage sink was added and have not been repeated since.

The results of ``signoff run signoff/mambra_ldo.toml`` and ``make rules`` on
the drawn pre-regulator are listed in the next table. The block alone is fed
from the corner supply, with vref_ldo at 1.0 V through 380 kOhm and 5 pF, vbp
from a diode-connected sg13_hv PMOS at 1 uA, bias_ok at vdd, and 18 uA with
2 pF on vreg (testbench ldo_alone).

==========================  ===================================================
Check                       Result
==========================  ===================================================
DRC (kit KLayout deck)      no errors
LVS (Magic and netgen)      matches
LU.b, wide-metal spacing    no violations
Planted fault               the divider chain left open at its bottom end,
                            caught by LVS
VREG of the block alone     1.2498 V (tt), 1.2499 V (ss_cold), 1.2497 V
                            (ff_hot), limits 1.1 to 1.4 V
VREG change, 10 to 30 uA    below 0.001 mV at every corner
Wiring capacitance          3.6 pF over all nets, extracted by Magic
==========================  ===================================================

The whole circuit still simulates the schematic of the pre-regulator, with its
wire loads. LVS therefore compares the layout with a copy of the schematic
that ``make layout`` writes without the cparasitic elements.

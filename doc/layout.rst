..
   ----------------------------------------------------------------------------
   layout.rst  floorplan and checks of the drawn core
   ----------------------------------------------------------------------------

==========================
Mambra core layout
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
seen in more than one channel, and every port, has a Metal2 trunk at the left
edge of the cell, which all its tracks reach. The port labels are placed on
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

*-------------------------------------------------------------------------------
* mambra_core.spice  Banba core with PWL correction and PTAT trim
*-------------------------------------------------------------------------------
.include mambra_ota.spice
.subckt mambra_core vreg vss iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref

*-------------------------------------------------------------------------------
* OTA bias and amplifiers
*-------------------------------------------------------------------------------

* iota diode for the start-up sink
XMiota1  iota   iota   vss    vss   sg13_lv_nmos w=2u      l=12u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2/12 um: 0.33 V at ff 27 C with wcs resistors, above the 0.3 V zero-current check
XMiota2  iota   iota   vss    vss   sg13_lv_nmos w=2u      l=12u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail bias from the core currents
* Each tail follows the current that its own OTA sets, not iota: A1's a copy of IP,
* A2's a copy of IC. The load then runs at a fixed ratio to the mirror it drives.
* With the tails on iota, the load's source-gate voltage moved with iota, and the
* low output resistance of the NMOS pair made that an input offset (1.9 mV of VREF
* per uA of iota at tt).
XMt1c    ntail1 a1out  vreg   vreg  sg13_lv_pmos w=10u     l=6u     ng=20  as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 20/75 of IP, PTAT copy finger
XMt1d    ntail1 ntail1 vss    vss   sg13_lv_nmos w=1u      l=12u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half a tail unit, A1 tail near 1 uA
XMt2c    ntail2 a2out  vreg   vreg  sg13_lv_pmos w=8u      l=12u    ng=4   as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 4/40 of IC, CTAT copy finger
XMt2d    ntail2 ntail2 vss    vss   sg13_lv_nmos w=1u      l=12u    ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half a tail unit, A2 tail near 1 uA
XMt2s    ntail2 a1out  vreg   vreg  sg13_lv_pmos w=0.5u    l=6u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1/75 of IP keeps A2 biased while IC is low; small, since IP in A2's load tilts VREF

* A1 forces na = nb, A2 forces nc = nb
xa1 vreg vss nb na a1out ntail1 mambra_ota
xa2 vreg vss nc nb a2out ntail2 mambra_ota

*-------------------------------------------------------------------------------
* PTAT and CTAT generators
*-------------------------------------------------------------------------------

* npn pair, 1:8 in area and 8:1 in current
* Q1 runs at eight times the current of the Q2 group, so dVBE = VT ln 64 (111 mV).
* That halves the share of the npn area spread in VREF against a 1:1 bias.
* Self-heating is off: Q1 dissipates 12 uW, about 0.13 K, and the thermal node
* stalls the operating point at 125 C.
XQ1      na     na     vss    vss   npn13G2 Nx=1 selft=0
XQ2a     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2b     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2c     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2d     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2e     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2f     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2g     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XQ2h     nq2    nq2    vss    vss   npn13G2 Nx=1 selft=0
XR1_1    nb     nr1_1  vss   rppd         w=1u     l=10.5u   b=0  $ R1 = 21 units of 2.78 kOhm, IP = dVBE / R1
XR1_2    nr1_1  nr1_2  vss   rppd         w=1u     l=10.5u   b=0
XR1_3    nr1_2  nr1_3  vss   rppd         w=1u     l=10.5u   b=0
XR1_4    nr1_3  nr1_4  vss   rppd         w=1u     l=10.5u   b=0
XR1_5    nr1_4  nr1_5  vss   rppd         w=1u     l=10.5u   b=0
XR1_6    nr1_5  nr1_6  vss   rppd         w=1u     l=10.5u   b=0
XR1_7    nr1_6  nr1_7  vss   rppd         w=1u     l=10.5u   b=0
XR1_8    nr1_7  nr1_8  vss   rppd         w=1u     l=10.5u   b=0
XR1_9    nr1_8  nr1_9  vss   rppd         w=1u     l=10.5u   b=0
XR1_10   nr1_9  nr1_10 vss   rppd         w=1u     l=10.5u   b=0
XR1_11   nr1_10 nr1_11 vss   rppd         w=1u     l=10.5u   b=0
XR1_12   nr1_11 nr1_12 vss   rppd         w=1u     l=10.5u   b=0
XR1_13   nr1_12 nr1_13 vss   rppd         w=1u     l=10.5u   b=0
XR1_14   nr1_13 nr1_14 vss   rppd         w=1u     l=10.5u   b=0
XR1_15   nr1_14 nr1_15 vss   rppd         w=1u     l=10.5u   b=0
XR1_16   nr1_15 nr1_16 vss   rppd         w=1u     l=10.5u   b=0
XR1_17   nr1_16 nr1_17 vss   rppd         w=1u     l=10.5u   b=0
XR1_18   nr1_17 nr1_18 vss   rppd         w=1u     l=10.5u   b=0
XR1_19   nr1_18 nr1_19 vss   rppd         w=1u     l=10.5u   b=0
XR1_20   nr1_19 nr1_20 vss   rppd         w=1u     l=10.5u   b=0
XR1_21   nr1_20 nq2    vss   rppd         w=1u     l=10.5u   b=0

* PTAT mirror
* Every copy of IP uses the same 0.5 um finger. A ratio of wide to narrow fingers
* moves with process and temperature through the narrow-width shift of the threshold,
* and the trim turns that into tilt (16 ppm/C at ss_cold with 4 um fingers in M1).
XM1      na     a1out  vreg   vreg  sg13_lv_pmos w=300u    l=6u     ng=600 as=102p ad=102p ps=600.68u pd=600.68u  $ 8 N fingers of 0.5 um, 8 x IP into Q1
XM2      nb     a1out  vreg   vreg  sg13_lv_pmos w=37.5u   l=6u     ng=75  as=12.75p ad=12.75p ps=75.68u pd=75.68u  $ N = 75 fingers of 0.5 um, one trim unit each

* CTAT current
XM3      nc     a2out  vreg   vreg  sg13_lv_pmos w=80u     l=12u    ng=40  as=27.2p ad=27.2p ps=160.68u pd=160.68u  $ 960 um2, copies matched to 0.1%
XR2_1    nc     nr2_1  vss   rppd         w=1u     l=10.5u   b=0  $ R2 = 59 units, IC = VBE1 / R2
XR2_2    nr2_1  nr2_2  vss   rppd         w=1u     l=10.5u   b=0
XR2_3    nr2_2  nr2_3  vss   rppd         w=1u     l=10.5u   b=0
XR2_4    nr2_3  nr2_4  vss   rppd         w=1u     l=10.5u   b=0
XR2_5    nr2_4  nr2_5  vss   rppd         w=1u     l=10.5u   b=0
XR2_6    nr2_5  nr2_6  vss   rppd         w=1u     l=10.5u   b=0
XR2_7    nr2_6  nr2_7  vss   rppd         w=1u     l=10.5u   b=0
XR2_8    nr2_7  nr2_8  vss   rppd         w=1u     l=10.5u   b=0
XR2_9    nr2_8  nr2_9  vss   rppd         w=1u     l=10.5u   b=0
XR2_10   nr2_9  nr2_10 vss   rppd         w=1u     l=10.5u   b=0
XR2_11   nr2_10 nr2_11 vss   rppd         w=1u     l=10.5u   b=0
XR2_12   nr2_11 nr2_12 vss   rppd         w=1u     l=10.5u   b=0
XR2_13   nr2_12 nr2_13 vss   rppd         w=1u     l=10.5u   b=0
XR2_14   nr2_13 nr2_14 vss   rppd         w=1u     l=10.5u   b=0
XR2_15   nr2_14 nr2_15 vss   rppd         w=1u     l=10.5u   b=0
XR2_16   nr2_15 nr2_16 vss   rppd         w=1u     l=10.5u   b=0
XR2_17   nr2_16 nr2_17 vss   rppd         w=1u     l=10.5u   b=0
XR2_18   nr2_17 nr2_18 vss   rppd         w=1u     l=10.5u   b=0
XR2_19   nr2_18 nr2_19 vss   rppd         w=1u     l=10.5u   b=0
XR2_20   nr2_19 nr2_20 vss   rppd         w=1u     l=10.5u   b=0
XR2_21   nr2_20 nr2_21 vss   rppd         w=1u     l=10.5u   b=0
XR2_22   nr2_21 nr2_22 vss   rppd         w=1u     l=10.5u   b=0
XR2_23   nr2_22 nr2_23 vss   rppd         w=1u     l=10.5u   b=0
XR2_24   nr2_23 nr2_24 vss   rppd         w=1u     l=10.5u   b=0
XR2_25   nr2_24 nr2_25 vss   rppd         w=1u     l=10.5u   b=0
XR2_26   nr2_25 nr2_26 vss   rppd         w=1u     l=10.5u   b=0
XR2_27   nr2_26 nr2_27 vss   rppd         w=1u     l=10.5u   b=0
XR2_28   nr2_27 nr2_28 vss   rppd         w=1u     l=10.5u   b=0
XR2_29   nr2_28 nr2_29 vss   rppd         w=1u     l=10.5u   b=0
XR2_30   nr2_29 nr2_30 vss   rppd         w=1u     l=10.5u   b=0
XR2_31   nr2_30 nr2_31 vss   rppd         w=1u     l=10.5u   b=0
XR2_32   nr2_31 nr2_32 vss   rppd         w=1u     l=10.5u   b=0
XR2_33   nr2_32 nr2_33 vss   rppd         w=1u     l=10.5u   b=0
XR2_34   nr2_33 nr2_34 vss   rppd         w=1u     l=10.5u   b=0
XR2_35   nr2_34 nr2_35 vss   rppd         w=1u     l=10.5u   b=0
XR2_36   nr2_35 nr2_36 vss   rppd         w=1u     l=10.5u   b=0
XR2_37   nr2_36 nr2_37 vss   rppd         w=1u     l=10.5u   b=0
XR2_38   nr2_37 nr2_38 vss   rppd         w=1u     l=10.5u   b=0
XR2_39   nr2_38 nr2_39 vss   rppd         w=1u     l=10.5u   b=0
XR2_40   nr2_39 nr2_40 vss   rppd         w=1u     l=10.5u   b=0
XR2_41   nr2_40 nr2_41 vss   rppd         w=1u     l=10.5u   b=0
XR2_42   nr2_41 nr2_42 vss   rppd         w=1u     l=10.5u   b=0
XR2_43   nr2_42 nr2_43 vss   rppd         w=1u     l=10.5u   b=0
XR2_44   nr2_43 nr2_44 vss   rppd         w=1u     l=10.5u   b=0
XR2_45   nr2_44 nr2_45 vss   rppd         w=1u     l=10.5u   b=0
XR2_46   nr2_45 nr2_46 vss   rppd         w=1u     l=10.5u   b=0
XR2_47   nr2_46 nr2_47 vss   rppd         w=1u     l=10.5u   b=0
XR2_48   nr2_47 nr2_48 vss   rppd         w=1u     l=10.5u   b=0
XR2_49   nr2_48 nr2_49 vss   rppd         w=1u     l=10.5u   b=0
XR2_50   nr2_49 nr2_50 vss   rppd         w=1u     l=10.5u   b=0
XR2_51   nr2_50 nr2_51 vss   rppd         w=1u     l=10.5u   b=0
XR2_52   nr2_51 nr2_52 vss   rppd         w=1u     l=10.5u   b=0
XR2_53   nr2_52 nr2_53 vss   rppd         w=1u     l=10.5u   b=0
XR2_54   nr2_53 nr2_54 vss   rppd         w=1u     l=10.5u   b=0
XR2_55   nr2_54 nr2_55 vss   rppd         w=1u     l=10.5u   b=0
XR2_56   nr2_55 nr2_56 vss   rppd         w=1u     l=10.5u   b=0
XR2_57   nr2_56 nr2_57 vss   rppd         w=1u     l=10.5u   b=0
XR2_58   nr2_57 nr2_58 vss   rppd         w=1u     l=10.5u   b=0
XR2_59   nr2_58 vss    vss   rppd         w=1u     l=10.5u   b=0

*-------------------------------------------------------------------------------
* Output and trim DAC
*-------------------------------------------------------------------------------

* fixed output copies
XM4      nout   a1out  vreg   vreg  sg13_lv_pmos w=29.5u   l=6u     ng=59  as=10.03p ad=10.03p ps=59.68u pd=59.68u  $ 59 units, (N - 16)/N of IP
XM5      nout   a2out  vreg   vreg  sg13_lv_pmos w=80u     l=12u    ng=40  as=27.2p ad=27.2p ps=160.68u pd=160.68u

* switched PTAT units
XMdac0   ndac0  a1out  vreg   vreg  sg13_lv_pmos w=0.5u    l=6u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdac1   ndac1  a1out  vreg   vreg  sg13_lv_pmos w=1u      l=6u     ng=2   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdac2   ndac2  a1out  vreg   vreg  sg13_lv_pmos w=2u      l=6u     ng=4   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdac3   ndac3  a1out  vreg   vreg  sg13_lv_pmos w=4u      l=6u     ng=8   as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdac4   ndac4  a1out  vreg   vreg  sg13_lv_pmos w=8u      l=6u     ng=16  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* steering pairs, idle units dumped to vss
XMon0    nout   bitn0  ndac0  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff0   vss    bit0   ndac0  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon1    nout   bitn1  ndac1  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff1   vss    bit1   ndac1  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon2    nout   bitn2  ndac2  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff2   vss    bit2   ndac2  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon3    nout   bitn3  ndac3  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff3   vss    bit3   ndac3  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon4    nout   bitn4  ndac4  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff4   vss    bit4   ndac4  vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pin buffers
* The pins can sit above vreg, so the buffers take them on gates only. A pin's only
* other device is its open-pin pull below, whose current it carries when held against it.
XMbp0    bitn0  trim0  vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn0    bitn0  trim0  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp0    bit0   bitn0  vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn0    bit0   bitn0  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbp1    bitn1  trim1  vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn1    bitn1  trim1  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp1    bit1   bitn1  vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn1    bit1   bitn1  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbp2    bitn2  trim2  vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn2    bitn2  trim2  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp2    bit2   bitn2  vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn2    bit2   bitn2  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbp3    bitn3  trim3  vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn3    bitn3  trim3  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp3    bit3   bitn3  vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn3    bit3   bitn3  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbp4    bitn4  trim4  vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn4    bitn4  trim4  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp4    bit4   bitn4  vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcn4    bit4   bitn4  vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* open-pin pulls to code 16
* The trim4 pull-up is an NMOS follower. A PMOS drain or a resistor on the pin would
* feed vreg from a pin that is driven before the supply is up.
XMpd0    trim0  vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd1    trim1  vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2    trim2  vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd3    trim3  vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu4    vreg   vreg   trim4  vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ open pin rests one threshold below vreg, read high

* output divider
XR3_1    nout   nr3_1  vss   rppd         w=1u     l=10.5u   b=0  $ R3 = 39 units, VREF = 0.700 V at code 16
XR3_2    nr3_1  nr3_2  vss   rppd         w=1u     l=10.5u   b=0
XR3_3    nr3_2  nr3_3  vss   rppd         w=1u     l=10.5u   b=0
XR3_4    nr3_3  nr3_4  vss   rppd         w=1u     l=10.5u   b=0
XR3_5    nr3_4  nr3_5  vss   rppd         w=1u     l=10.5u   b=0
XR3_6    nr3_5  nr3_6  vss   rppd         w=1u     l=10.5u   b=0
XR3_7    nr3_6  nr3_7  vss   rppd         w=1u     l=10.5u   b=0
XR3_8    nr3_7  nr3_8  vss   rppd         w=1u     l=10.5u   b=0
XR3_9    nr3_8  nr3_9  vss   rppd         w=1u     l=10.5u   b=0
XR3_10   nr3_9  nr3_10 vss   rppd         w=1u     l=10.5u   b=0
XR3_11   nr3_10 nr3_11 vss   rppd         w=1u     l=10.5u   b=0
XR3_12   nr3_11 nr3_12 vss   rppd         w=1u     l=10.5u   b=0
XR3_13   nr3_12 nr3_13 vss   rppd         w=1u     l=10.5u   b=0
XR3_14   nr3_13 nr3_14 vss   rppd         w=1u     l=10.5u   b=0
XR3_15   nr3_14 nr3_15 vss   rppd         w=1u     l=10.5u   b=0
XR3_16   nr3_15 nr3_16 vss   rppd         w=1u     l=10.5u   b=0
XR3_17   nr3_16 nr3_17 vss   rppd         w=1u     l=10.5u   b=0
XR3_18   nr3_17 nr3_18 vss   rppd         w=1u     l=10.5u   b=0
XR3_19   nr3_18 nr3_19 vss   rppd         w=1u     l=10.5u   b=0
XR3_20   nr3_19 nr3_20 vss   rppd         w=1u     l=10.5u   b=0
XR3_21   nr3_20 nr3_21 vss   rppd         w=1u     l=10.5u   b=0
XR3_22   nr3_21 nr3_22 vss   rppd         w=1u     l=10.5u   b=0
XR3_23   nr3_22 nr3_23 vss   rppd         w=1u     l=10.5u   b=0
XR3_24   nr3_23 nr3_24 vss   rppd         w=1u     l=10.5u   b=0
XR3_25   nr3_24 nr3_25 vss   rppd         w=1u     l=10.5u   b=0
XR3_26   nr3_25 nr3_26 vss   rppd         w=1u     l=10.5u   b=0
XR3_27   nr3_26 nr3_27 vss   rppd         w=1u     l=10.5u   b=0
XR3_28   nr3_27 nr3_28 vss   rppd         w=1u     l=10.5u   b=0
XR3_29   nr3_28 nr3_29 vss   rppd         w=1u     l=10.5u   b=0
XR3_30   nr3_29 nr3_30 vss   rppd         w=1u     l=10.5u   b=0
XR3_31   nr3_30 nr3_31 vss   rppd         w=1u     l=10.5u   b=0
XR3_32   nr3_31 nr3_32 vss   rppd         w=1u     l=10.5u   b=0
XR3_33   nr3_32 nr3_33 vss   rppd         w=1u     l=10.5u   b=0
XR3_34   nr3_33 nr3_34 vss   rppd         w=1u     l=10.5u   b=0
XR3_35   nr3_34 nr3_35 vss   rppd         w=1u     l=10.5u   b=0
XR3_36   nr3_35 nr3_36 vss   rppd         w=1u     l=10.5u   b=0
XR3_37   nr3_36 nr3_37 vss   rppd         w=1u     l=10.5u   b=0
XR3_38   nr3_37 nr3_38 vss   rppd         w=1u     l=10.5u   b=0
XR3_39   nr3_38 ntap   vss   rppd         w=1u     l=10.5u   b=0
XR4_1    ntap   vss    vss   rppd         w=1u     l=10.5u   b=0  $ R4 = 3 R3 units in parallel, 0.93 kOhm; PWL current enters here
XR4_2    ntap   vss    vss   rppd         w=1u     l=10.5u   b=0
XR4_3    ntap   vss    vss   rppd         w=1u     l=10.5u   b=0

*-------------------------------------------------------------------------------
* PWL branch
*-------------------------------------------------------------------------------

* M7c sits on the M7 diode and biases M8c, so M8's drain follows M7's drain at every corner.
XM6      n7c    a1out  vreg   vreg  sg13_lv_pmos w=19u     l=6u     ng=38  as=6.46p ad=6.46p ps=38.68u pd=38.68u  $ 38/75 of IP
XM7c     n7c    n7c    n7     vss   sg13_lv_nmos w=2u      l=2u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7      n7     n7     vss    vss   sg13_lv_nmos w=23u     l=8u     ng=23  as=7.82p ad=7.82p ps=46.68u pd=46.68u
XM8c     npwl   n7c    n8     vss   sg13_lv_nmos w=4u      l=2u     ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same current density as M7c
XM8      n8     n7     vss    vss   sg13_lv_nmos w=50u     l=8u     ng=50  as=17p ad=17p ps=100.68u pd=100.68u  $ alpha = 50/23, alpha IP = IC near 40 C
XM9      npwl   a2out  vreg   vreg  sg13_lv_pmos w=40u     l=12u    ng=20  as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ IC/2
XM10a    npwl   npwl   vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ diode of two units, so one copy unit is k = 0.5
XM10b    npwl   npwl   vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slope bank into the R3/R4 tap, k = 0 to 3.5 in steps of 0.5
XM11a    ntap   ng0    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ slope0, one unit
XM11b    ntap   ng1    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ slope1, two units
XM11c    ntap   ng1    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11d    ntap   ng2    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ slope2, four units
XM11e    ntap   ng2    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11f    ntap   ng2    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11g    ntap   ng2    vreg   vreg  sg13_lv_pmos w=2u      l=8u     ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank gates, npwl when the bit is set, else vreg
* The gate switches carry no DC current, so a PMOS alone serves: npwl never falls
* below vreg - 0.6 V, which leaves the switch 0.5 V of overdrive at ss_cold.
XMsw0    ng0    sbitn0 npwl   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsu0    ng0    sbit0  vreg   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw1    ng1    sbitn1 npwl   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsu1    ng1    sbit1  vreg   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw2    ng2    sbitn2 npwl   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsu2    ng2    sbit2  vreg   vreg  sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slope pin buffers
XMbps0   sbitn0 slope0 vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbns0   sbitn0 slope0 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcps0   sbit0  sbitn0 vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcns0   sbit0  sbitn0 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbps1   sbitn1 slope1 vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbns1   sbitn1 slope1 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcps1   sbit1  sbitn1 vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcns1   sbit1  sbitn1 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbps2   sbitn2 slope2 vreg   vreg  sg13_lv_pmos w=0.5u    l=1u     ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbns2   sbitn2 slope2 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcps2   sbit2  sbitn2 vreg   vreg  sg13_lv_pmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcns2   sbit2  sbitn2 vss    vss   sg13_lv_nmos w=0.5u    l=0.5u   ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* open-pin pulls to k = 1 (slope code 2), as on the trim pins
XMpds0   slope0 vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpus1   vreg   vreg   slope1 vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ open pin rests one threshold below vreg, read high
XMpds2   slope2 vreg   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u

*-------------------------------------------------------------------------------
* Start-up
*-------------------------------------------------------------------------------

* Ms3 and Ms4 are PMOS so that, once nsense is up, each gate sits above its source
* and leaks nothing into a1out or a2out.
XMs1     nsense a1out  vreg   vreg  sg13_lv_pmos w=9.5u    l=6u     ng=19  as=3.23p ad=3.23p ps=19.68u pd=19.68u  $ IP/4, three times the sink at -40 C
XMs2     nsense iota   vss    vss   sg13_lv_nmos w=0.5u    l=40u    ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3     vss    nsense a1out  a1out sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls a1out down while the core is off
XMs4     vss    nsense a2out  a2out sg13_lv_pmos w=1u      l=0.5u   ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls a2out down with a1out, so IC and A2's tail start together

*-------------------------------------------------------------------------------
* Post-filter and compensation
*-------------------------------------------------------------------------------

XR5_1    nout   nr5_1  vss   rppd         w=0.5u   l=60.5u   b=0  $ 16 x 31.2 kOhm = 500 kOhm
XR5_2    nr5_1  nr5_2  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_3    nr5_2  nr5_3  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_4    nr5_3  nr5_4  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_5    nr5_4  nr5_5  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_6    nr5_5  nr5_6  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_7    nr5_6  nr5_7  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_8    nr5_7  nr5_8  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_9    nr5_8  nr5_9  vss   rppd         w=0.5u   l=60.5u   b=0
XR5_10   nr5_9  nr5_10 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_11   nr5_10 nr5_11 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_12   nr5_11 nr5_12 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_13   nr5_12 nr5_13 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_14   nr5_13 nr5_14 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_15   nr5_14 nr5_15 vss   rppd         w=0.5u   l=60.5u   b=0
XR5_16   nr5_15 vref   vss   rppd         w=0.5u   l=60.5u   b=0
XC5a     vref   vss    cap_cmim     w=57.7u l=57.7u  $ C5 = 2 x 5 pF, each under the 5625 um2 MIM limit
XC5b     vref   vss    cap_cmim     w=57.7u l=57.7u

* A2 compensation
* C2 spans M3 from gate to drain. The pole splitting moves the nc pole (R2 against
* the A2 input) above the loop crossing. It grows with the CTAT copies on a2out.
XC2a     a2out  nc     cap_cmim     w=63.2u l=63.2u  $ C2 = 2 x 6 pF
XC2b     a2out  nc     cap_cmim     w=63.2u l=63.2u

.ends mambra_core

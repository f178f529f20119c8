*-------------------------------------------------------------------------------
* mambra_ldo.spice  1.25 V pre-regulator for the core
*-------------------------------------------------------------------------------
.subckt mambra_ldo vdd vss vref_ldo vbp bias_ok vreg

*-------------------------------------------------------------------------------
* Bias lines
*-------------------------------------------------------------------------------

* sink gate
XMB1  nbn      vbp      vdd   vdd   sg13_hv_pmos w=2u   l=4u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB2  nbn      nbn      vss   vss   sg13_hv_nmos w=6u   l=30u  ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* sink gate boost during the hold
* nbn drives about 1800 um2 of long-channel gates from 1 uA and settles microseconds after vbp.
* A fourfold feed and diode are added while bias_ok is low, so the sinks and the pre-bias below
* have settled when the hold releases.
XMB5  nb5      vbp      vdd   vdd   sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ four XMB1
XMB6  nbn      bias_ok  nb5   vdd   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMB7  nbn      nbn      nb7   vss   sg13_hv_nmos w=4.8u l=6u   ng=1 as=1.63p  ad=1.63p  ps=10.28u pd=10.28u $ W/L of four XMB2
XMB8  nb7      hold     vss   vss   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* cascode gate
XMB3  ncn      vbp      vdd   vdd   sg13_hv_pmos w=2u   l=4u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB4  ncn      ncn      vss   vss   sg13_hv_nmos w=1u   l=24u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ folds near 0.5 V

*-------------------------------------------------------------------------------
* First stage
*-------------------------------------------------------------------------------

* tail
XM0   tail     vbp      vdd   vdd   sg13_hv_pmos w=4u   l=4u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 2 uA, slew rate into CC

* reference filter
* vref_ldo carries the supply ripple that the reference branch's current source lets
* through. This pole, near 64 kHz, keeps it from the loop's input.
XRFL  vref_ldo vrf      vss         rppd         w=0.5u l=1923u b=0                                         $ 1.0M
XCFL  vrf      vss                  cap_cmim     w=40.8u l=40.8u                                            $ 2.5 pF

* input pair
XRS1  tail     s1       vss         rppd         w=0.5u l=610u b=0                                          $ 310k, gm near 2.9 uS
XRS2  tail     s2       vss         rppd         w=0.5u l=610u b=0
XM1   f1       vrf      s1    s1    sg13_hv_pmos w=40u  l=4u   ng=1 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u $ 160 um2, offset
XM2   f2       fb       s2    s2    sg13_hv_pmos w=40u  l=4u   ng=1 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u

* fold sinks
XM3   f1       nbn      vss   vss   sg13_hv_nmos w=9u   l=30u  ng=1 as=3.06p  ad=3.06p  ps=18.68u pd=18.68u $ 1.5 uA, Vdsat 0.26 V at ss -40 C
XM4   f2       nbn      vss   vss   sg13_hv_nmos w=9u   l=30u  ng=1 as=3.06p  ad=3.06p  ps=18.68u pd=18.68u

* cascodes
XM5   d1       ncn      f1    vss   sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM6   o1       ncn      f2    vss   sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* mirror load
XM7   d1       d1       vdd   vdd   sg13_hv_pmos w=2u   l=24u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 0.5 uA, 0.2% match
XM8   o1       d1       vdd   vdd   sg13_hv_pmos w=2u   l=24u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

*-------------------------------------------------------------------------------
* Second stage
*-------------------------------------------------------------------------------

XM9   pgate    o1       vdd   vdd   sg13_hv_pmos w=16u  l=4u   ng=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u $ VSG near 0.9 V at 4 uA, close to XMP's turn-on
XM10  pgate    nbn      vss   vss   sg13_hv_nmos w=24u  l=30u  ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u $ 4 uA

* compensation
* The RZ body sits on vdd because o1 rides vdd, otherwise its substrate capacitance injects ripple into o1.
XRZ   o1       nz       vdd         rppd         w=0.5u l=1180u b=0                                         $ 600k, zero near 33 kHz
XCC   nz       pgate                cap_cmim     w=73u  l=73u                                               $ 8 pF

*-------------------------------------------------------------------------------
* Pass device and output
*-------------------------------------------------------------------------------

XMP   vreg     pgate    vdd   vdd   sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ strong inversion, gm near 40 uS

* feedback divider
XRD1  vreg     fb       vss         rppd         w=0.5u l=240u b=0                                          $ 5 x 123.5k, 2.0 uA
XRD2A fb       ntap     vss         rppd         w=0.5u l=20u  b=0                                          $ 10.4k, tap at 0.783 VREG
XRD2B ntap     nd2      vss         rppd         w=0.5u l=220u b=0                                          $ 113k
XRD3  nd2      nd3      vss         rppd         w=0.5u l=240u b=0
XRD4  nd3      nd4      vss         rppd         w=0.5u l=240u b=0
XRD5  nd4      vss      vss         rppd         w=0.5u l=240u b=0

* output capacitor
* 67.5 pF puts the loop's crossover near 130 kHz, below the band where the core rejects
* least, and the kit allows at most 5625 um2 for each MIM device.
XCO1  vreg     vss                  cap_cmim     w=75u  l=75u                                               $ 8.4 pF
XCO2  vreg     vss                  cap_cmim     w=75u  l=75u
XCO3  vreg     vss                  cap_cmim     w=75u  l=75u
XCO4  vreg     vss                  cap_cmim     w=75u  l=75u
XCO5  vreg     vss                  cap_cmim     w=75u  l=75u
XCO6  vreg     vss                  cap_cmim     w=75u  l=75u
XCO7  vreg     vss                  cap_cmim     w=75u  l=75u
XCO8  vreg     vss                  cap_cmim     w=75u  l=75u

*-------------------------------------------------------------------------------
* Hold and pre-bias
*-------------------------------------------------------------------------------

* hold, high while bias_ok is low
XMI1  hold     bias_ok  vdd   vdd   sg13_hv_pmos w=1u   l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMI2  hold     bias_ok  vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* o1 and nz pre-bias: M9 replica at the M10 current density
XMR9  r9       r9       vdd   vdd   sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ half of M9
XMK9  r9       nbn      k9    vss   sg13_hv_nmos w=12u  l=30u  ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u $ half of M10
XMG9  k9       hold     vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* pgate pre-bias: the pass device just below conduction
* The replica's gate sits I x RL below its drain, so the pass device, with its gate at that
* drain, carries 30 to 110 nA during the hold.
XMRP  rp       rq       vdd   vdd   sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ copy of XMP
XRL   rp       rq       vss         rppd         w=0.5u l=480u b=0                                          $ 250k
XMKP  rq       nbn      kp    vss   sg13_hv_nmos w=1u   l=5u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ short, light on nbn
XMGP  kp       hold     vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* switches
* o1, nz and pgate rest below 1 V when the bias starts on a slow ramp, where a PMOS alone does
* not conduct, so each gets a transmission gate. nz is held with o1, so CC is charged through
* the replicas and not through RZ (4.8 us).
XMH1  o1       bias_ok  r9    vdd   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH2  o1       hold     r9    vss   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH3  nz       bias_ok  r9    vdd   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH4  nz       hold     r9    vss   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH5  pgate    bias_ok  rp    vdd   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMH6  pgate    hold     rp    vss   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* rail held low
* The start of the bias drags pgate down through CC before the replicas have recharged it, so
* the pass device's current of that moment goes to ground here instead of lifting VREG.
XMV1  vreg     hold     vss   vss   sg13_hv_nmos w=4u   l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

*-------------------------------------------------------------------------------
* Overvoltage sink
*-------------------------------------------------------------------------------

* The core drops several times its running current within a microsecond when VREG reaches
* its headroom, faster than the loop can recover the wound-up pass device. Once ntap passes
* vrf (VREG 2% above its command), the comparator's excess current is mirrored into a sink
* on VREG and into o1, which unwinds the second stage. Below that XMOD carries no current.
XMOT  otail    vbp      vdd   vdd   sg13_hv_pmos w=2u   l=4u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 1 uA
XMO1  od1      ntap     otail otail sg13_hv_pmos w=8u   l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ 16 um2, 1.6 mV offset (sigma); a longer pair slows the sink
XMO2  ov       vrf      otail otail sg13_hv_pmos w=8u   l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMO3  od1      od1      vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 8 um2, short for speed
XMO4  ov       od1      vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMOD  ov       ov       vss   vss   sg13_hv_nmos w=0.5u l=5u   ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMS   vreg     ov       vss   vss   sg13_hv_nmos w=8u   l=0.5u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ 160 XMOD
XMU   o1       ov       vss   vss   sg13_hv_nmos w=0.5u l=2.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ two XMOD

*-------------------------------------------------------------------------------
* Wire loads
*-------------------------------------------------------------------------------

XCW1  fb       vss                  cparasitic   c=10f
XCW2  o1       vss                  cparasitic   c=10f
XCW3  pgate    vss                  cparasitic   c=10f
XCW4  vreg     vss                  cparasitic   c=20f
XCW5  tail     vss                  cparasitic   c=5f
XCW9  vrf      vss                  cparasitic   c=5f
XCW6  r9       vss                  cparasitic   c=5f
XCW7  rp       vss                  cparasitic   c=5f
XCW8  hold     vss                  cparasitic   c=5f
XCW10 ntap     vss                  cparasitic   c=5f
XCW11 otail    vss                  cparasitic   c=5f
XCW12 ov       vss                  cparasitic   c=5f

.ends

*-------------------------------------------------------------------------------
* mambra_bias.spice  beta multiplier, reference and bias-ready detector
*-------------------------------------------------------------------------------
.subckt mambra_bias vdd vss vref_ldo vbp iota bias_ok

*-------------------------------------------------------------------------------
* Beta multiplier
*-------------------------------------------------------------------------------

* pmos mirror
XMP1   p1       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ unit copy, 1 uA
XMP2   p2       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMC1   vbp      vbpc     p1       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMC2   vbn      vbpc     p2       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* nmos pair
XMN1   vbn      vbn      vss      vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN2   nd       vbn      ns       vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ 4 x unit
XMN3   nd       vbn      ns       vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN4   nd       vbn      ns       vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN5   nd       vbn      ns       vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN6   vbp      vbnc     nd       vss      sg13_hv_nmos  w=8u    l=2u    ng=1 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ fixes nd, else vbp follows vdd into nd
XRS    ns       vss      vss               rppd          w=0.5u  l=196u  b=0  $ 101 kOhm, sets 1 uA a branch

* cascode gates
XMB1   vbpc     vbpc     vdd      vdd      sg13_hv_pmos  w=1u    l=60u   ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ mirror keeps 0.33 V at ss cold
XMB2   vbpc     vbn      vss      vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMB3   vbnc     vbp      vdd      vdd      sg13_hv_pmos  w=1u    l=16u   ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMB5   vbnc     vbnc     nb2      vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMB6   nb2      nb2      vss      vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* start-up
XMS1   vdd      start    vbn      vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ limits the kick on vbp
XMS4   vdd      start    vbnc     vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMS5   vbpc     start    vss      vss      sg13_hv_nmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMS2   start    sense    vdd      vdd      sg13_hv_pmos  w=0.5u  l=40u   ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ weak
XMS3   start    sense    vss      vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

*-------------------------------------------------------------------------------
* Reference and soft start
*-------------------------------------------------------------------------------

* Soft start. From the release the branch current charges XCF as a ramp, which
* ends in the plain RC of XR2 and XCF (1.8 us) once XQ1 conducts, so vref_ldo
* arrives with no slow tail. The hold discharges XCF for every restart.
XMR1   pr       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMR2   vref_ldo vbpc     pr       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XR2    vref_ldo nq       vss               rppd          w=0.5u  l=680u  b=0  $ 354 kOhm, IR rise cancels the VBE slope
XQ1    nq       nq       vss      vss      npn13G2       Nx=1 selft=0  $ self-heating off, as in the core
XCF    vref_ldo vss                        cap_cmim      w=57.7u l=57.7u  $ 5 pF, 0.2 V/us
XMW2   vref_ldo hold     vss      vss      sg13_hv_nmos  w=8u    l=1u    ng=1 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ branch's 1 uA at a few mV with hold at 1.8 V

*-------------------------------------------------------------------------------
* OTA bias
*-------------------------------------------------------------------------------

XMI1   pi       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMI2   pi       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMI3   iota     vbpc     pi       vdd      sg13_hv_pmos  w=4u    l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u  $ iota 2 uA from two units

*-------------------------------------------------------------------------------
* Bias-ready detector
*-------------------------------------------------------------------------------

* current sense
* XMH2 shorts XRH in hold, so the release needs 25% more current than the re-hold.
XMD1   pd       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMD2   sense    vbpc     pd       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XRD    sense    sx       vss               rppd          w=0.5u  l=4680u b=0  $ 2.41 MOhm, sense passes vc at 16 to 45% of the running current
XRH    sx       vss      vss               rppd          w=0.5u  l=1170u b=0  $ 601 kOhm, hysteresis
XMH2   sx       hold     vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* comparator reference, a second VBE + IR branch
XMV1   pv       vbp      vdd      vdd      sg13_hv_pmos  w=4u    l=8u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ unit W/L at four times the area, for matching
XMV2   vc       vbpc     pv       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XRV    vc       nv       vss               rppd          w=0.5u  l=680u  b=0  $ 354 kOhm, as XR2
XQV    nv       nv       vss      vss      npn13G2       Nx=1 selft=0
XCV    vc       vss                        cap_cmim      w=10u   l=10u

* sense comparator, sense against vc
XMT2   stail    vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XME1   e1       sense    stail    stail    sg13_hv_pmos  w=4u    l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XME2   above    vc       stail    stail    sg13_hv_pmos  w=4u    l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XME3   e1       e1       vss      vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XME4   above    e1       vss      vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* level restore, live high above the threshold
XMF1   under    above    vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMF2   under    vbp      vdd      vdd      sg13_hv_pmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ 0.25 uA
XMF3   live     under    vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMF4   live     under    vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* Idle needs no bias: it sits at vdd while the multiplier carries no current and
* forces hold even though live and good are then undefined.
XMJ1   idle     sense    vdd      vdd      sg13_hv_pmos  w=0.5u  l=40u   ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ weak, idle near 10 mV when running
XMJ2   idle     sense    vss      vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XCI    vdd      idle                       cap_cmim      w=10u   l=10u  $ idle follows vdd during the ramp
XMJ3   awake    idle     vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMJ4   awake    idle     vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* supply divider
* Re-hold at vc/0.428 (2.33 V at tt) with XRT1 shorted, release at vc/0.409.
* The upper resistors sit in an n-well on vdd, so their own capacitance at vt
* goes to vdd, and XCB gives the lower leg the same time constant:
* RT2 x 0.214 pF = RB x (0.160 + 0.128 pF). In hold, nt follows vdd on fast
* edges, so a fast ramp releases near the re-hold level and never below it.
XRT1   vdd      nt       vdd               rppd          w=0.5u  l=350u  b=0  $ 182 kOhm, hysteresis near 105 mV
XRT2   nt       vt       vdd               rppd          w=0.5u  l=4510u b=0  $ 2.35 MOhm
XRB    vt       vss      vss               rppd          w=0.5u  l=3370u b=0  $ 1.75 MOhm
XCB    vt       vss                        cap_cmim      w=9.2u  l=9.2u   $ 128 fF
XMH1   nt       hold     vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* supply comparator
XMT1   tail     vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMA1   d1       vt       tail     tail     sg13_hv_pmos  w=4u    l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ 2.2 mV offset (sigma)
XMA2   cmp      vc       tail     tail     sg13_hv_pmos  w=4u    l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMA3   d1       d1       vss      vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ load offset near the pair's
XMA4   cmp      d1       vss      vss      sg13_hv_nmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* level restore, good high above the threshold
XMK1   low      cmp      vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMK2   low      vbp      vdd      vdd      sg13_hv_pmos  w=1u    l=8u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ 0.25 uA
XMK3   good     low      vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMK4   good     low      vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* ready gate, a static NAND of live, good and awake
* XMG5 returns ready to vdd when the supply falls while the multiplier still runs.
XMG1   ready    live     vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG5   ready    good     vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG6   ready    awake    vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG2   ready    live     ng       vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG3   ng       good     ng2      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG4   ng2      awake    vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* output chain
XCR    vdd      ready                      cap_cmim      w=12u   l=12u  $ holds ready at vdd during the ramp
XMO1   ready1   ready    vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMO2   ready1   ready    vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMO3   hold     ready1   vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMO4   hold     ready1   vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMO5   bias_ok  hold     vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMO6   bias_ok  hold     vdd      vdd      sg13_hv_pmos  w=2u    l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

*-------------------------------------------------------------------------------
* Wire loads
*-------------------------------------------------------------------------------

XCW1   vbp      vss                        cparasitic    c=20f
XCW2   vref_ldo vss                        cparasitic    c=10f
XCW3   bias_ok  vss                        cparasitic    c=20f
XCW4   iota     vss                        cparasitic    c=10f

.ends


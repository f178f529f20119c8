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
* Reference
*-------------------------------------------------------------------------------

XMR1   pr       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMR2   vx       vbpc     pr       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XR2    vx       nq       vss               rppd          w=0.5u  l=680u  b=0  $ 350 kOhm, IR rise cancels the VBE slope
XQ1    nq       nq       vss      vss      npn13G2       Nx=1 selft=0  $ self-heating off, as in the core
XCX    vx       vss                        cap_cmim      w=10u   l=10u

* filter and hold
XRF    vx       vf       vss               rppd          w=0.5u  l=3080u b=0  $ 1.6 MOhm with XCF, corner near 20 kHz
XMW1   vf       bias_ok  vref_ldo vss      sg13_hv_nmos  w=1u    l=10u   ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ soft dump of vf into the cap
XCF    vref_ldo vss                        cap_cmim      w=57.7u l=57.7u  $ 5 pF
XMW2   vref_ldo hold     vss      vss      sg13_hv_nmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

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
XMD1   pd       vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMD2   sense    vbpc     pd       vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XRD    sense    vss      vss               rppd          w=0.5u  l=3800u b=0  $ 2 MOhm, sense passes an NMOS threshold at half current

* supply divider
XRT1   vdd      nt       vss               rppd          w=0.5u  l=200u  b=0
XRT2   nt       vt       vss               rppd          w=0.5u  l=3600u b=0
XRB    vt       vss      vss               rppd          w=0.5u  l=3370u b=0  $ release near 2.13 V against vx
XMH1   nt       hold     vdd      vdd      sg13_hv_pmos  w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XCT    vdd      vt                         cap_cmim      w=10u   l=10u  $ vt follows a fast ramp

* supply comparator
XMT1   tail     vbp      vdd      vdd      sg13_hv_pmos  w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMA1   d1       vt       tail     tail     sg13_hv_pmos  w=2u    l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMA2   cmp      vx       tail     tail     sg13_hv_pmos  w=2u    l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMA3   d1       d1       vss      vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMA4   cmp      d1       vss      vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* ready gate
XMG1   ready    sense    vdd      vdd      sg13_hv_pmos  w=0.5u  l=40u   ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ weak
XMG2   ready    sense    ng       vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG3   ng       cmp      ng2      vss      sg13_hv_nmos  w=1u    l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMG4   ng2      vbn      vss      vss      sg13_hv_nmos  w=1u    l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ 0.5 uA into XCR, about 0.5 us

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


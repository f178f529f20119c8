* cell netlist with one feedback gate and two OTA instances
.subckt mambra_ldo vdd vss vref_ldo vbp bias_ok vreg
XM1 d1 vref_ldo tail vdd sg13_hv_pmos w=10u l=2u ng=1
XM2 d2 fb tail vdd sg13_hv_pmos w=10u l=2u
+ ng=1
XR1 vreg fb vss rppd w=0.5u l=20u
XR2 fb vss vss rppd w=0.5u l=80u
.ends mambra_ldo
.subckt mambra_core vreg vss iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref
xa1 vreg vss nb na a1out vbn mambra_ota
xa2 vreg vss nc nb a2out vbn mambra_ota
XM1 na a1out vreg vreg sg13_lv_pmos w=4u l=4u ng=1
XR4 ntap vss vss rppd w=2u l=8u b=0
.ends mambra_core

*-------------------------------------------------------------------------------
* mambra.spice  0.700 V bandgap reference, top level
*-------------------------------------------------------------------------------
.subckt mambra vdd vss trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref
xbias vdd vss vref_ldo vbp iota bias_ok             mambra_bias
xldo  vdd vss vref_ldo vbp bias_ok vreg             mambra_ldo
xcore vreg vss iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra_core
.ends mambra

Mambra restart peak after a slow supply dip to 2.2 V at code 16
*-------------------------------------------------------------------------------
* dip_2v2.sp  restart after a slow dip to 2.2 V
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
* Up in 10 us, then down to 2.2 V over 100 us, 50 us low, and back over 100 us.
vsupply supply 0 pwl(0 0 10u {vdd} 100u {vdd} 200u 2.2 250u 2.2 350u {vdd})
rsupply supply vdd 0.5
cload   vref   0   2p

* trim pins at code 16
vtrim0 pin0 0 0
vtrim1 pin1 0 0
vtrim2 pin2 0 0
vtrim3 pin3 0 0
vtrim4 pin4 0 pwl(0 0 1u 0 1.001u {vdig})
rtrim0 pin0 trim0 1k
rtrim1 pin1 trim1 1k
rtrim2 pin2 trim2 1k
rtrim3 pin3 trim3 1k
rtrim4 pin4 trim4 1k

* slope pins at code 2
vslope0 spin0 0 0
vslope1 spin1 0 pwl(0 0 1u 0 1.001u {vdig})
vslope2 spin2 0 0
rslope0 spin0 slope0 1k
rslope1 spin1 slope1 1k
rslope2 spin2 slope2 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra

.option method=gear reltol=1e-4
.save v(vref) v(xdut.vreg) v(xdut.bias_ok)

.control
tran 100n 500u 0 20n

* detector state at the bottom of the dip
meas tran bias_ok_dip_v max v(xdut.bias_ok) from=210u to=250u

* restart peak against the final rail
meas tran vreg_restart_v max v(xdut.vreg) from=250u to=500u
meas tran vreg_final avg v(xdut.vreg) from=490u to=500u
let vreg_overshoot_mv = (vreg_restart_v - vreg_final) * 1000
meas tran vref_v avg v(vref) from=490u to=500u

echo "bias_ok_dip_v = $&bias_ok_dip_v"
echo "vreg_restart_v = $&vreg_restart_v"
echo "vreg_overshoot_mv = $&vreg_overshoot_mv"
echo "vref_v = $&vref_v"
.endc
.end

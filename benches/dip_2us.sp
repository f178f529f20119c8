Mambra hold and restart peak after a 2 us supply dip to 1.8 V at code 16
*-------------------------------------------------------------------------------
* dip_2us.sp  hold and restart after a short dip
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
* Up in 10 us, then down to 1.8 V in 0.5 us, 1 us low, and back in 0.5 us.
vsupply supply 0 pwl(0 0 10u {vdd} 100u {vdd} 100.5u 1.8 101.5u 1.8 102u {vdd})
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
.save v(vref) v(xdut.vreg) v(xdut.bias_ok) v(xdut.vref_ldo) v(vdd)

.control
tran 50n 200u 0 20n

* hold during the dip: bias_ok low and vref_ldo discharged
meas tran bias_ok_dip_v min v(xdut.bias_ok) from=101u to=102u
meas tran vldo_dip min v(xdut.vref_ldo) from=101u to=103u
let vldo_dip_mv = vldo_dip * 1000

* restart peak against the final rail
meas tran vreg_restart_v max v(xdut.vreg) from=102u to=200u
meas tran vreg_final avg v(xdut.vreg) from=190u to=200u
let vreg_overshoot_mv = (vreg_restart_v - vreg_final) * 1000
meas tran vref_v avg v(vref) from=190u to=200u

* VREF in hold and its return after the release
meas tran vref_before_v avg v(vref) from=90u to=100u
meas tran vref_hold_v min v(vref) from=101u to=102u
let okhalf = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_release when okhalf=0 rise=1 from=101u to=200u
let outside = abs(v(vref) - vref_before_v) - 0.01 * vref_before_v
meas tran t_back when outside=0 cross=last from=101u to=200u
let vref_back_us = (t_back - t_release) * 1e6
* a VREF still outside the band at the end has no return time
if abs(vref_v - vref_before_v) > 0.01 * vref_before_v
  let vref_back_us = 999
end

echo "bias_ok_dip_v = $&bias_ok_dip_v"
echo "vldo_dip_mv = $&vldo_dip_mv"
echo "vreg_restart_v = $&vreg_restart_v"
echo "vreg_overshoot_mv = $&vreg_overshoot_mv"
echo "vref_v = $&vref_v"
echo "vref_hold_v = $&vref_hold_v"
echo "vref_back_us = $&vref_back_us"
.endc
.end

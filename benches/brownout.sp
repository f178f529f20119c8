Mambra recovery from a slow supply dip to 1.8 V at code 16
*-------------------------------------------------------------------------------
* brownout.sp  hold and soft restart after a supply dip
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
* Up in 10 us, then down to 1.8 V over 100 us, 50 us low, and back over 100 us.
vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 250u 1.8 300u 1.8 400u {vdd})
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
.save v(vref) v(xdut.vreg) v(vdd) v(xdut.bias_ok) v(xdut.vref_ldo)

.control
* A 20 ns step limit, as in the other power-up benches (design failures, 1.2).
tran 100n 600u 0 20n

* running before the dip
meas tran vref_before_v avg v(vref) from=140u to=150u

* hold during the dip: bias_ok low and vref_ldo discharged
meas tran bias_ok_dip_v max v(xdut.bias_ok) from=260u to=300u
meas tran vldo_dip max v(xdut.vref_ldo) from=290u to=300u
let vldo_dip_mv = vldo_dip * 1000

* restart peak against the final rail
meas tran vreg_restart_v max v(xdut.vreg) from=300u to=600u
meas tran vreg_final avg v(xdut.vreg) from=590u to=600u
let vreg_overshoot_mv = (vreg_restart_v - vreg_final) * 1000
meas tran vref_v avg v(vref) from=590u to=600u

* VREF in hold, the supply where it leaves 1% on the fall, and its return
meas tran vref_hold_v max v(vref) from=290u to=300u
let below = v(vref) - 0.99 * vref_before_v
meas tran t_vref_low when below=0 fall=1 from=150u to=300u
meas tran vdd_vref_low_v find v(vdd) at=t_vref_low
let okhalf = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_release when okhalf=0 rise=1 from=300u to=600u
let outside = abs(v(vref) - vref_before_v) - 0.01 * vref_before_v
meas tran t_back when outside=0 cross=last from=300u to=600u
let vref_back_us = (t_back - t_release) * 1e6
* a VREF still outside the band at the end has no return time
if abs(vref_v - vref_before_v) > 0.01 * vref_before_v
  let vref_back_us = 999
end

echo "vref_before_v = $&vref_before_v"
echo "bias_ok_dip_v = $&bias_ok_dip_v"
echo "vldo_dip_mv = $&vldo_dip_mv"
echo "vreg_restart_v = $&vreg_restart_v"
echo "vreg_overshoot_mv = $&vreg_overshoot_mv"
echo "vref_v = $&vref_v"
echo "vref_hold_v = $&vref_hold_v"
echo "vdd_vref_low_v = $&vdd_vref_low_v"
echo "vref_back_us = $&vref_back_us"
.endc
.end

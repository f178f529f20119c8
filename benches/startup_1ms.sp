Mambra power-up from a 1 ms supply ramp at code 16
*-------------------------------------------------------------------------------
* startup_1ms.sp  power-up on a 1 ms supply ramp
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
vsupply supply 0 pwl(0 0 1m {vdd})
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
.save v(vref) v(xdut.vreg) i(vsupply) v(vdd) v(xdut.bias_ok) v(xdut.vref_ldo)

.control
* A 20 ns step limit: with longer steps the time step collapses where bias_ok
* releases (see the design failures, section 1.2).
tran 100n 1.3m 0 20n

* final value and settling
meas tran vref_v avg v(vref) from=1.29m to=1.3m
let band = 0.01 * vref_v
let outside = abs(v(vref) - vref_v) - band
meas tran t_settle when outside=0 cross=last
let t_settle_us = t_settle * 1e6

* rail peak and idle current
meas tran vreg_peak_v max v(xdut.vreg)
meas tran vreg_final avg v(xdut.vreg) from=1.29m to=1.3m
let vreg_overshoot_mv = (vreg_peak_v - vreg_final) * 1000
meas tran isupply avg i(vsupply) from=1.28m to=1.3m
let idd_ua = -isupply * 1e6

* rail above its command during the soft start (the divider takes 0.8 of vreg)
let excess = v(xdut.vreg) - v(xdut.vref_ldo) / 0.8
meas tran vreg_excess max excess
let vreg_excess_mv = vreg_excess * 1000

* release of the hold: supply level, and the vref_ldo filter still discharged
meas tran t_release when v(xdut.bias_ok)=1.0 rise=1
meas tran vdd_release_v find v(vdd) at=t_release
meas tran vldo_release find v(xdut.vref_ldo) at=t_release
let vldo_release_mv = vldo_release * 1000

echo "vref_v = $&vref_v"
echo "t_settle_us = $&t_settle_us"
echo "vreg_peak_v = $&vreg_peak_v"
echo "vreg_overshoot_mv = $&vreg_overshoot_mv"
echo "idd_ua = $&idd_ua"
echo "vreg_excess_mv = $&vreg_excess_mv"
echo "vdd_release_v = $&vdd_release_v"
echo "vldo_release_mv = $&vldo_release_mv"
.endc
.end

Mambra power-up from a 10 us supply ramp at code 16
*-------------------------------------------------------------------------------
* startup.sp  power-up transient, settling, rail peak, supply current
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
vsupply supply 0 pwl(0 0 10u {vdd})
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
.save v(vref) v(xdut.vreg) i(vsupply) v(xdut.vref_ldo) v(vdd) v(xdut.bias_ok)

.control
* A 20 ns step limit: with longer steps the time step collapses where bias_ok
* releases (see the design failures, section 1.2).
tran 50n 300u 0 20n

* waveforms for the datasheet curves, in the run folder
set filetype=ascii
write startup.raw v(vdd) v(xdut.vreg) v(vref)

* final value and settling
meas tran vref_v avg v(vref) from=290u to=300u
let band = 0.01 * vref_v
let outside = abs(v(vref) - vref_v) - band
meas tran t_settle when outside=0 cross=last
let t_settle_us = t_settle * 1e6

* rail peak and idle current
meas tran vreg_peak_v max v(xdut.vreg)
meas tran isupply avg i(vsupply) from=280u to=300u
let idd_ua = -isupply * 1e6

* rail above its command during the soft start (the divider takes 0.8 of vreg)
let excess = v(xdut.vreg) - v(xdut.vref_ldo) / 0.8
meas tran vreg_excess max excess
let vreg_excess_mv = vreg_excess * 1000

* final rail, and bias_ok released to the end against the supply
meas tran vreg_v avg v(xdut.vreg) from=290u to=300u
meas tran bias_ok_min_v min v(xdut.bias_ok) from=60u to=300u
meas tran vdd_end avg v(vdd) from=290u to=300u
let bias_ok_ratio = bias_ok_min_v / vdd_end

echo "vref_v = $&vref_v"
echo "t_settle_us = $&t_settle_us"
echo "vreg_peak_v = $&vreg_peak_v"
echo "idd_ua = $&idd_ua"
echo "vreg_excess_mv = $&vreg_excess_mv"
echo "vreg_v = $&vreg_v"
echo "bias_ok_min_v = $&bias_ok_min_v"
echo "bias_ok_ratio = $&bias_ok_ratio"
.endc
.end

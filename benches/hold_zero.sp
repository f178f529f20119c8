Mambra hold with the beta multiplier left at zero current
*-------------------------------------------------------------------------------
* hold_zero.sp  bias_ok held while the multiplier carries no current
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

* start-up tied off
* The start node is held at ground, so the multiplier's kick devices never
* conduct and it stays at zero current. The comparators then have no tail
* current, and only the idle node can hold bias_ok low.
vstart start_off 0 0
rstart start_off xdut.xbias.start 1

* unbiased comparators tipped towards release
* The restore nodes under and low float while their current-source loads are
* off. A 100 MOhm pull to ground stands for leakage that sets live and good
* high, so that the row judges the idle term alone.
rleak1 xdut.xbias.under 0 100meg
rleak2 xdut.xbias.low   0 100meg

.option method=gear reltol=1e-4
.save v(xdut.bias_ok) v(xdut.vreg) v(xdut.xbias.sense) v(xdut.xbias.idle) v(xdut.xbias.live) v(xdut.xbias.good) v(vdd)

.control
tran 100n 60u 0 20n

* multiplier current as its sense voltage, which must stay near zero
meas tran sense_max_v max v(xdut.xbias.sense) from=10u to=60u

* bias_ok held low and the rail held off
meas tran bias_ok_max_v max v(xdut.bias_ok) from=10u to=60u
meas tran vreg_max_v max v(xdut.vreg) from=10u to=60u
meas tran idle_min_v min v(xdut.xbias.idle) from=10u to=60u
meas tran live_v avg v(xdut.xbias.live) from=50u to=60u
meas tran good_v avg v(xdut.xbias.good) from=50u to=60u

echo "sense_max_v = $&sense_max_v"
echo "bias_ok_max_v = $&bias_ok_max_v"
echo "vreg_max_v = $&vreg_max_v"
echo "idle_min_v = $&idle_min_v"
echo "live_v = $&live_v"
echo "good_v = $&good_v"
.endc
.end

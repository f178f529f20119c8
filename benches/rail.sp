Mambra core rail and VREF against the supply from 2.7 to 3.6 V
*-------------------------------------------------------------------------------
* rail.sp  core rail window and line regulation
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
* The supply is stepped in a transient after a power-up at 2.7 V, because a DC
* operating point of the whole circuit can fail or stop at zero current
* (design failures, 2.3). The ramp to 3.6 V is slow against every loop.
vsupply supply 0 pwl(0 0 10u 2.7 400u 2.7 500u 3.6 650u 3.6)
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
.save v(vref) v(xdut.vreg)

.control
* A 20 ns step limit, as in the other power-up benches (design failures, 1.2).
tran 100n 650u 0 20n

* rail window from the end of the power-up through the supply step
meas tran vreg_min_v min v(xdut.vreg) from=390u to=650u
meas tran vreg_max_v max v(xdut.vreg) from=390u to=650u

* line regulation over the same span
meas tran vref_low min v(vref) from=390u to=650u
meas tran vref_high max v(vref) from=390u to=650u
let dvref_mv = (vref_high - vref_low) * 1000

* Report an impossible line figure when the core is not running, because a dead core is flat.
if vref_low < 0.5
  let dvref_mv = 999
end

echo "vreg_min_v = $&vreg_min_v"
echo "vreg_max_v = $&vreg_max_v"
echo "dvref_mv = $&dvref_mv"
echo "vref_rail_v = $&vref_low"
.endc
.end

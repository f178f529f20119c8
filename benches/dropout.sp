Mambra supply levels of regulation loss, re-hold and release on a slow dip
*-------------------------------------------------------------------------------
* dropout.sp  regulation loss and detector levels on a slow dip
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supplies and load
* Up in 10 us, then from 2.7 V down to 1.7 V at 2 mV/us and back at 5 mV/us.
* A second bias block on a steady supply gives the pre-regulator its reference
* and its release, so the pre-regulator runs on into its own loss of regulation
* while the detector under test sees the dip.
vsupply supply 0 pwl(0 0 10u {vdd} 190u {vdd} 200u 2.7 700u 1.7 710u 1.7 910u 2.7 920u {vdd})
rsupply supply vdd 0.5
vsteady steady 0 pwl(0 0 10u {vdd})
rsteady steady vdd2 0.5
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

* detector under test, and the steady bias block
xbias   vdd  0 vref_test vbp   iota  bias_ok  mambra_bias
xsteady vdd2 0 vref_ldo  vbp2  iota2 ok2      mambra_bias
cok     bias_ok 0 20f

* pre-regulator and core on the dipping supply
xldo  vdd  0 vref_ldo vbp ok2 vreg mambra_ldo
xcore vreg 0 iota trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra_core

.option method=gear reltol=1e-4
.save v(vdd) v(vreg) v(xldo.o1) v(bias_ok)

.control
tran 100n 940u 0 20n

* running rail before the dip
meas tran vreg_run avg v(vreg) from=190u to=200u

* Loss of regulation: the rail 1% low, or o1 within 0.3 V of the supply.
* A level that is never reached reads 0 V, because a failed meas keeps its old value.
let t_low = 0
let t_wound = 0
let t_rehold = 0
let t_release = 0
let low = v(vreg) - 0.99 * vreg_run
let headroom = v(vdd) - v(xldo.o1) - 0.3
meas tran t_low when low=0 fall=1 from=200u to=710u
meas tran t_wound when headroom=0 fall=1 from=200u to=710u

* detector levels
let okhalf = v(bias_ok) - 0.5 * v(vdd)
meas tran t_rehold when okhalf=0 fall=1 from=200u to=710u
meas tran t_release when okhalf=0 rise=1 from=710u to=920u

let vdd_low_v = 0
let vdd_wound_v = 0
let vdd_rehold_v = 0
let vdd_release_v = 0
if t_low > 0
  meas tran vdd_low_v find v(vdd) at=t_low
end
if t_wound > 0
  meas tran vdd_wound_v find v(vdd) at=t_wound
end
if t_rehold > 0
  meas tran vdd_rehold_v find v(vdd) at=t_rehold
end
if t_release > 0
  meas tran vdd_release_v find v(vdd) at=t_release
end

* highest supply without regulation, and the re-hold's margin above it
let vdd_loss_v = vdd_low_v
if vdd_wound_v > vdd_loss_v
  let vdd_loss_v = vdd_wound_v
end
let rehold_margin_mv = (vdd_rehold_v - vdd_loss_v) * 1000

echo "vreg_run_v = $&vreg_run"
echo "vdd_low_v = $&vdd_low_v"
echo "vdd_wound_v = $&vdd_wound_v"
echo "vdd_loss_v = $&vdd_loss_v"
echo "vdd_rehold_v = $&vdd_rehold_v"
echo "vdd_release_v = $&vdd_release_v"
echo "rehold_margin_mv = $&rehold_margin_mv"
.endc
.end

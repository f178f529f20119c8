Mambra power-up with the trim and slope pins left open
*-------------------------------------------------------------------------------
* open_pins.sp  VREF and pin levels with no pin drive
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load, pins open
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
cload   vref   0   2p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra

.option method=gear reltol=1e-4
.save v(vref) v(trim0) v(trim4) v(xdut.xcore.bit0) v(xdut.xcore.bit4) v(xdut.vreg)
+ v(xdut.xcore.sbit0) v(xdut.xcore.sbit1) v(xdut.xcore.sbit2)

.control
* A 20 ns step limit, as in the other power-up benches (design failures, 1.2).
tran 50n 300u 0 20n

* final values
meas tran vref_open_v avg v(vref) from=290u to=300u
meas tran trim0_open_v avg v(trim0) from=290u to=300u
meas tran trim4_open_v avg v(trim4) from=290u to=300u
meas tran bit0_v avg v(xdut.xcore.bit0) from=290u to=300u
meas tran bit4_v avg v(xdut.xcore.bit4) from=290u to=300u
meas tran vreg_v avg v(xdut.vreg) from=290u to=300u
meas tran sbit0_v avg v(xdut.xcore.sbit0) from=290u to=300u
meas tran sbit1_v avg v(xdut.xcore.sbit1) from=290u to=300u
meas tran sbit2_v avg v(xdut.xcore.sbit2) from=290u to=300u

* margins of the pin levels against the rail
let bit4_low_mv = (vreg_v - bit4_v) * 1000
let bit0_high_mv = bit0_v * 1000

* slope code that the bank reads, each bit against half the rail
let slope_open_code = (sbit0_v gt vreg_v / 2) + 2 * (sbit1_v gt vreg_v / 2) + 4 * (sbit2_v gt vreg_v / 2)
let slope1_low_mv = (vreg_v - sbit1_v) * 1000

echo "vref_open_v = $&vref_open_v"
echo "trim0_open_v = $&trim0_open_v"
echo "trim4_open_v = $&trim4_open_v"
echo "bit4_low_mv = $&bit4_low_mv"
echo "bit0_high_mv = $&bit0_high_mv"
echo "slope_open_code = $&slope_open_code"
echo "slope1_low_mv = $&slope1_low_mv"
.endc
.end

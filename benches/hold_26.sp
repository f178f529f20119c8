Mambra bias_ok released and held with the supply at its low limit less ripple
*-------------------------------------------------------------------------------
* hold_26.sp  release and no re-hold at a steady low supply
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
* Up in 10 us to the row's supply (2.6 V), then steady.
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
.save v(xdut.bias_ok) v(xdut.vreg)

.control
tran 100n 80u 0 20n

* bias_ok high from the soft start on, and the rail running
meas tran bias_ok_min_v min v(xdut.bias_ok) from=30u to=80u
meas tran vreg_v avg v(xdut.vreg) from=75u to=80u

echo "bias_ok_min_v = $&bias_ok_min_v"
echo "vreg_v = $&vreg_v"
.endc
.end

Mambra operating point of the self-biased loops at code 16
*-------------------------------------------------------------------------------
* oppoint.sp  zero-current states of bias, pre-regulator and core
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
vsupply supply 0 dc {vdd}
rsupply supply vdd 0.5
cload   vref   0   2p

* trim pins at code 16
vtrim0 pin0 0 0
vtrim1 pin1 0 0
vtrim2 pin2 0 0
vtrim3 pin3 0 0
vtrim4 pin4 0 {vdig}
rtrim0 pin0 trim0 1k
rtrim1 pin1 trim1 1k
rtrim2 pin2 trim2 1k
rtrim3 pin3 trim3 1k
rtrim4 pin4 trim4 1k

* slope pins at code 2
vslope0 spin0 0 0
vslope1 spin1 0 {vdig}
vslope2 spin2 0 0
rslope0 spin0 slope0 1k
rslope1 spin1 slope1 1k
rslope2 spin2 slope2 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 slope0 slope1 slope2 vref mambra

.option method=gear reltol=1e-4

.control
op

* beta multiplier: vbp below vdd by a running source-gate voltage
let bias_vsg_v = v(vdd) - v(xdut.vbp)

* OTA bias: iota flowing into the core diode
let iota_v = v(xdut.iota)

* pre-regulator and core
let vreg_op_v = v(xdut.vreg)
let vref_op_v = v(vref)
let vbe_op_v = v(xdut.xcore.na)
let idd_op_ua = -i(vsupply) * 1e6

echo "bias_vsg_v = $&bias_vsg_v"
echo "iota_v = $&iota_v"
echo "vreg_op_v = $&vreg_op_v"
echo "vref_op_v = $&vref_op_v"
echo "vbe_op_v = $&vbe_op_v"
echo "idd_op_ua = $&idd_op_ua"
.endc
.end

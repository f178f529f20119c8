Mambra core start-up device leakage into the A1 output
*-------------------------------------------------------------------------------
* leakage.sp  current of the start-up device into a1out, running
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

* copy of XMs3 at its running voltages
* The core may be the extracted netlist, whose devices are renumbered, so the
* start-up device is measured as a copy of its size at the voltages of its nets.
esource s_drive 0 xdut.xcore.a1out 0 1
egate   g_copy  0 xdut.xcore.nsense 0 1
vmeter  s_drive s_copy 0
xcopy   0 g_copy s_copy s_copy sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-4

.control
op
let started = v(vref)

* XMs3 has its source and body on a1out: channel, gate and drain junction currents
* all leave through those two terminals. Its n-well diode is not in the model.
let leak_na = abs(i(vmeter)) * 1e9

* A core that has not started leaks nothing, so report an impossible figure.
if started < 0.5
  let leak_na = 999
end

echo "leak_na = $&leak_na"
.endc
.end

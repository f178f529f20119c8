Mambra output noise at code 16
*-------------------------------------------------------------------------------
* noise.sp  output noise density and integrated noise on vref
*-------------------------------------------------------------------------------
.include design/mambra.spice

* supply and load
vsupply supply 0 dc {vdd} ac 1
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
let started = v(vref)
echo "vref_noise_op_v = $&started"

* ngspice has no noise analysis under KLU, which the operating point used
option sparse

* The noise analysis solves its operating point again, and Newton misses it.
* Skipping gmin and source stepping sends it straight to the power-up transient;
* under Sparse the stepping alone took minutes.
option gminsteps=0 srcsteps=0

* One sweep serves both bands and the 1 kHz spot, because every noise analysis
* costs a power-up. The bands are summed from its spectrum by the bench's post
* script, with ngspice's own power-law rule between points.
noise v(vref) vsupply dec 20 0.1 100k
let noise_total_uv = onoise_total * 1e6
echo "noise_total_uv = $&noise_total_uv"
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end

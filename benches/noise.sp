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

* one core resistor unit on its own, against a plain resistor of its value
* The kit's rppd is a Verilog-A device, and a model without its noise
* statement would leave the resistors silent.
iunit   0      nunit  dc 1u ac 1
xrunit  nunit  0      0      rppd  w=1u l=10.5u b=0
iplain  0      nplain dc 0 ac 1
rplain  nplain 0      2.78k

.option method=gear reltol=1e-4

.control
op
let started = v(vref)
set started_v = $&started
let unit_ohm = v(nunit) / 1u
alter rplain = unit_ohm

* ngspice has no noise analysis under KLU, which the operating point used
option sparse

* Each noise analysis solves its operating point again, and Newton misses it.
* Skipping gmin and source stepping sends it straight to the power-up transient;
* under Sparse the stepping alone took minutes for each analysis.
option gminsteps=0 srcsteps=0

* integrated noise, 0.1 to 10 Hz and 10 Hz to 100 kHz
noise v(vref) vsupply dec 20 0.1 10
let noise_lf_uv = onoise_total * 1e6
set lowband = $&noise_lf_uv
noise v(vref) vsupply dec 20 10 100k
let noise_band_uv = onoise_total * 1e6
set band = $&noise_band_uv

* spot density at 1 kHz
noise v(vref) vsupply lin 1 1k 1k
let noise_1k_nv = onoise_spectrum * 1e9
set spot = $&noise_1k_nv

* the lone unit against 4kTR, from the plain resistor of the same value
noise v(nunit) iunit lin 1 1k 1k
let unit_nv = onoise_spectrum * 1e9
set unit = $&unit_nv
noise v(nplain) iplain lin 1 1k 1k
let plain_nv = onoise_spectrum * 1e9
let rppd_noise_ratio = $unit / plain_nv

echo "vref_noise_op_v = $started_v"
echo "noise_lf_uv = $lowband"
echo "noise_band_uv = $band"
echo "noise_1k_nv = $spot"
echo "rppd_unit_nv = $unit"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end

Mambra rppd unit noise against a plain resistor
*-------------------------------------------------------------------------------
* rppd_noise.sp  noise of one core resistor unit against 4kTR
*-------------------------------------------------------------------------------

* one core resistor unit, and a plain resistor set to its value
* The kit's rppd is a Verilog-A device, and a model without its noise
* statement would leave the resistors silent.
iunit   0      nunit  dc 1u ac 1
xrunit  nunit  0      0      rppd  w=1u l=10.5u b=0
iplain  0      nplain dc 0 ac 1
rplain  nplain 0      2.78k

.option method=gear reltol=1e-4

.control
op
let unit_ohm = v(nunit) / 1u
alter rplain = unit_ohm

* ngspice has no noise analysis under KLU
option sparse

* spot densities at 1 kHz
noise v(nunit) iunit lin 1 1k 1k
let unit_nv = onoise_spectrum * 1e9
set unit = $&unit_nv
noise v(nplain) iplain lin 1 1k 1k
let plain_nv = onoise_spectrum * 1e9
let rppd_noise_ratio = $unit / plain_nv

echo "rppd_unit_nv = $unit"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end

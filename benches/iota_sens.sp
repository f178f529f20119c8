Mambra core alone: VREF against the OTA bias current at code 16
*-------------------------------------------------------------------------------
* iota_sens.sp  dVREF/d(iota) of the core on a 1.25 V rail
*-------------------------------------------------------------------------------
.include design/mambra.spice

* rail and OTA bias
vrail   rail   0      dc 1.25
rrail   rail   vreg   10
ibias   0      ibin   dc 2u
rbias   ibin   iota   1k
cload   vref   0      2p

* trim pins at code 16
vtrim0  pin0   0      0
vtrim1  pin1   0      0
vtrim2  pin2   0      0
vtrim3  pin3   0      0
vtrim4  pin4   0      {vdig}
rtrim0  pin0   trim0  1k
rtrim1  pin1   trim1  1k
rtrim2  pin2   trim2  1k
rtrim3  pin3   trim3  1k
rtrim4  pin4   trim4  1k

* slope pins at code 2, k = 1
vslope0 spin0  0      0
vslope1 spin1  0      {vdig}
vslope2 spin2  0      0
rslope0 spin0  slope0 1k
rslope1 spin1  slope1 1k
rslope2 spin2  slope2 1k

xcore   vreg   0      iota   trim0  trim1  trim2  trim3  trim4  slope0 slope1 slope2 vref  mambra_core

.control

* iota 0.5 uA either side of 2 uA
* Each reading is kept as microvolts from 0.7 V, because a substituted value keeps
* only six digits.
op
let reading = (v(vref) - 0.7) * 1e6
set vref_nominal_uv = "$&reading"
alter ibias dc = 2.5u
op
let reading = (v(vref) - 0.7) * 1e6
set vref_high_uv = "$&reading"
alter ibias dc = 1.5u
op
let reading = (v(vref) - 0.7) * 1e6
set vref_low_uv = "$&reading"

* slope in mV per uA
let iota_sens_mv = abs($vref_high_uv - $vref_low_uv) * 1e-3

* A core that has not started does not move, so report an impossible figure.
if ($vref_nominal_uv < -100000) | ($vref_high_uv < -100000) | ($vref_low_uv < -100000)
  let iota_sens_mv = 999
end

echo "iota_sens_mv = $&iota_sens_mv"
.endc
.end

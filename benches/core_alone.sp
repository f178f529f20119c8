Mambra core alone on a 1.25 V rail at code 16
*-------------------------------------------------------------------------------
* core_alone.sp  extracted core on an ideal rail and bias current
*-------------------------------------------------------------------------------
.include design/mambra_core.spice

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

* slope pins at code 2
vslope0 spin0  0      0
vslope1 spin1  0      {vdig}
vslope2 spin2  0      0
rslope0 spin0  slope0 1k
rslope1 spin1  slope1 1k
rslope2 spin2  slope2 1k

xcore   vreg   0      iota   trim0  trim1  trim2  trim3  trim4  slope0  slope1  slope2  vref  mambra_core

.control
op
let vref_core_v = v(vref)
print vref_core_v
.endc
.end

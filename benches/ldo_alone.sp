Mambra pre-regulator alone: VREG at 18 uA and its load regulation
*-------------------------------------------------------------------------------
* ldo_alone.sp  extracted pre-regulator on the corner supply
*-------------------------------------------------------------------------------
.include design/mambra_ldo.spice

* supply
vsupply supply 0      dc {vdd}
rsupply supply vdd    10

* reference with the bias block's output impedance (XR2 and the npn) and its filter cap
vref    refin  0      dc 1.0
rref    refin  vref_ldo 380k
cref    vref_ldo 0    5p

* bias line: a 1 uA diode-connected copy of the multiplier's PMOS
xmbias  vbp    vbp    vdd    vdd    sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias   vbp    0      dc 1u
cbias   vbp    0      20f

* released
rok     vdd    bias_ok 1k

* core load
iload   vreg   0      dc 18u
cload   vreg   0      2p

xldo    vdd    0      vref_ldo vbp  bias_ok vreg   mambra_ldo

.control
op
let vreg_v = v(vreg)
print vreg_v

dc iload 10u 30u 10u
let load_reg_mv = (v(vreg)[2] - v(vreg)[0]) * 1000
print load_reg_mv
.endc
.end

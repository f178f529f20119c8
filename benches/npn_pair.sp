Mambra npn13G2 pair, VBE and dVBE against temperature at the core bias
*-------------------------------------------------------------------------------
* npn_pair.sp  VBE(T) and dVBE(T) of the 1:8 pair, 16 uA and 2 uA
*-------------------------------------------------------------------------------

* Q1, one device at eight times the PTAT current
ibias1 0 na 16u
xq1    na na 0 0 npn13G2 Nx=1 selft=0

* Q2, eight devices sharing 2 uA
ibias2 0 nb 2u
xq21   nb nb 0 0 npn13G2 Nx=1 selft=0
xq22   nb nb 0 0 npn13G2 Nx=1 selft=0
xq23   nb nb 0 0 npn13G2 Nx=1 selft=0
xq24   nb nb 0 0 npn13G2 Nx=1 selft=0
xq25   nb nb 0 0 npn13G2 Nx=1 selft=0
xq26   nb nb 0 0 npn13G2 Nx=1 selft=0
xq27   nb nb 0 0 npn13G2 Nx=1 selft=0
xq28   nb nb 0 0 npn13G2 Nx=1 selft=0

.control
dc temp -40 125 5
let dvbe = v(na) - v(nb)

* values at 27 C and the ends, chord slopes over -40 to 125 C
meas dc vbe_27_v find v(na) at=27
meas dc dvbe_27 find dvbe at=27
meas dc vbe_cold_v find v(na) at=-40
meas dc vbe_hot_v find v(na) at=125
meas dc dvbe_cold_v find dvbe at=-40
meas dc dvbe_hot_v find dvbe at=125
let vbe_slope_mv_k = (vbe_hot_v - vbe_cold_v) / 165 * 1000
let dvbe_slope_mv_k = (dvbe_hot_v - dvbe_cold_v) / 165 * 1000
let dvbe_27_mv = dvbe_27 * 1000

echo "vbe_27_v = $&vbe_27_v"
echo "dvbe_27_mv = $&dvbe_27_mv"
echo "vbe_slope_mv_k = $&vbe_slope_mv_k"
echo "dvbe_slope_mv_k = $&dvbe_slope_mv_k"
echo "vbe_cold_v = $&vbe_cold_v"
echo "vbe_hot_v = $&vbe_hot_v"
.endc
.end

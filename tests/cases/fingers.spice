* small extraction written for the merge tests: three fingers of one PMOS,
* one of them with drain and source swapped, one NMOS finger, an npn, a
* resistor and a wiring capacitor
.subckt cell vdd vss a b
X0 n1 a vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=6u pre_layout=0
X1 vdd a n1 vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=6u pre_layout=0
X2 n1 a vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=6u pre_layout=0
X3 n1 b vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=1u l=2u pre_layout=0
X4 n2 n2 vss vss npn13g2 nx=1
X5 n1 n2 vss rppd l=10.5u w=1u b=0
Cw0 a b 1.2e-15
.ends cell

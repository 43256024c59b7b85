* four fingers of one pmos (one written source first), one nmos with another gate, a capacitor and a resistor
.subckt cell a b g h vdd vss
X0 a g b vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X3 a g b vdd sg13_hv_pmos ad=2p pd=8u as=1p ps=6u w=2u l=1u pre_layout=0
X4 b g a vdd sg13_hv_pmos ad=1p pd=6u as=2p ps=8u w=2u l=1u pre_layout=0
X5 a h b vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X6 a vss cap_cmim l=10u w=10u
C0 a b 1.5f
R0 a vss 1e15
.ends cell

* a finger whose width lost its value
.subckt cell a b g vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w= l=1u
.ends cell

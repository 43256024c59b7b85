* a row of one pmos with a dummy at each end: the dummies' gates on vdd, their drains and sources on the row's nets
.subckt row a g vdd
X0 a vdd a vdd sg13_hv_pmos ad=2p pd=8u as=1p ps=6u w=2u l=1u pre_layout=0
X1 a g a vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X2 a g a vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X3 a vdd a vdd sg13_hv_pmos ad=1p pd=6u as=2p ps=8u w=2u l=1u pre_layout=0
.ends row

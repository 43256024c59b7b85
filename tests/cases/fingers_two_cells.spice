* two cells that use the same local net names: their devices must stay apart
.subckt first ibias avdd
X0 ibias ibias avdd avdd sg13_hv_pmos w=8u l=4u ng=1 m=1
X1 ibias ibias avdd avdd sg13_hv_pmos w=8u l=4u ng=1 m=1
.ends first
.subckt second ibias avdd
X0 ibias ibias avdd avdd sg13_hv_pmos w=8u l=4u ng=1 m=1
.ends second

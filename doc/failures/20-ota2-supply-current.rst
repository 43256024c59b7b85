Second OTA over its current budget
==================================

The first sizing of ota2 drew 84 uA from AVDD at tt (83 to 85 uA over corners, loop2 bench, 10 uA into ibias not counted) against a budget of 50 uA.
It had a 60 uA tail, 8 uA in each cascode branch and three 2 uA bias branches, which gave a loop bandwidth of 9.5 MHz at tt, far more than 1 % settling in 150 ns needs.
The tail was cut to 42 uA (32 uA fixed and 10 uA from the CMFB), the cascode branches to 2 uA and the bias branches to 1 uA, with R2 lengthened so that vcp still sits 0.2 V below vbp.
The cell now draws 49.4 uA at tt, with 72 dB DC gain and phase margins near 90 deg at every corner.
The loop bandwidth drops to 4.6 MHz at ss_hot with a 10 uA bias input, which is a single-pole estimate of 158 ns for 1 % settling.
The real bias gives 11.2 uA at ss_hot, so the cell then runs about 12 % faster, and the int2 bench has to confirm the settling.

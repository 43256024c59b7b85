First OTA flicker over budget when hot
======================================

The first sizing of ota1 gave 1.58 uV rms input-referred noise from 8 Hz to 2 kHz at ss_hot (noise1), against 1.5 uV, while tt read 1.33 uV.
The input pair (2000u/1u) made 82 % of the noise power, the nmos sinks 11 % and the pmos top sources 6 %, and pmos flicker rises with temperature.
The pair was grown to 2600u/1u, the sinks were lengthened from 16u to 24u and the top sources from 8u to 12u, each with their bias units, so their gm and flicker fall at the same current.
noise1 now reads 1.33 uV at ss_hot and 1.02 to 1.12 uV at the other corners.
The price is about 1 pF more gate capacitance on each virtual ground, which lowers the feedback factor in phase 2 by about 3 %.

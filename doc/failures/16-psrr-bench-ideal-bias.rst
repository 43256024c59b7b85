PSRR bench that could not fail
==============================

psrr1 fed OTA1 from an ideal 10 uA source and an ideal VCMI, so AVDD reached the output only through mismatch inside the OTA, and it read 122 dB at the worst of 30 seeds.
The supply path that matters runs through the bias cell, whose output current and VCMI divider (4/11 of AVDD) both move with AVDD.

psrr1 now feeds OTA1 from the bias cell, with ib2 into an ota2 and VCMI decoupled by 10 pF as in the modulator, and puts the AC on the AVDD that supplies all three.
Adm and Aps are still taken open loop at 1 kHz, with the feedback closed only at DC through 1e12 H inductors.
Without a .nodeset on the output and input levels one mismatch draw in two failed its operating point.

A version that drove int1 whole in phase 2 was built first, with int2 and the quantizer as its load.
Its loop stays closed through the capacitors at 1 kHz, so the AVDD response of y1 had to be referred to the OTA input through the OTA gain and the network feedback, both taken from an injection at the output probes.
That injection swings the OTA side of the probe by 1 V while the network side moves by 1.5 mV, and feedthrough inside the OTA spoiled the small side: the network feedback read 0.034 in place of about 0.29, and a 10 fF capacitor from AVDD to one virtual ground, which should read about 70 dB, read 92.8 dB.
That form needs a loop break that opens at 1 kHz and stays closed at DC.

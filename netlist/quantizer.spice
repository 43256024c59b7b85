* Quantizer: ladder, eight comparators on y2 and the DAC driver beside each latch
.subckt quantizer y2p y2n cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd avss

xlad t7p t5p t3p t1p vmid t1n t3n t5n t7n avdd avss ladder

* comparator i decides y2n - y2p against refp - refn; the lower four take the taps swapped.
* vmid biases the tails of each comparator's preamplifier.
xc1 y2n y2p t7n t7p cmp vmid q1 qb1 avdd avss strongarm
xc2 y2n y2p t5n t5p cmp vmid q2 qb2 avdd avss strongarm
xc3 y2n y2p t3n t3p cmp vmid q3 qb3 avdd avss strongarm
xc4 y2n y2p t1n t1p cmp vmid q4 qb4 avdd avss strongarm
xc5 y2n y2p t1p t1n cmp vmid q5 qb5 avdd avss strongarm
xc6 y2n y2p t3p t3n cmp vmid q6 qb6 avdd avss strongarm
xc7 y2n y2p t5p t5n cmp vmid q7 qb7 avdd avss strongarm
xc8 y2n y2p t7p t7n cmp vmid q8 qb8 avdd avss strongarm

* DAC drivers, one beside each latch
xdrv1 q1 qb1 dacen hi1 hib1 lo1 lob1 avdd avss dacdrv
xdrv2 q2 qb2 dacen hi2 hib2 lo2 lob2 avdd avss dacdrv
xdrv3 q3 qb3 dacen hi3 hib3 lo3 lob3 avdd avss dacdrv
xdrv4 q4 qb4 dacen hi4 hib4 lo4 lob4 avdd avss dacdrv
xdrv5 q5 qb5 dacen hi5 hib5 lo5 lob5 avdd avss dacdrv
xdrv6 q6 qb6 dacen hi6 hib6 lo6 lob6 avdd avss dacdrv
xdrv7 q7 qb7 dacen hi7 hib7 lo7 lob7 avdd avss dacdrv
xdrv8 q8 qb8 dacen hi8 hib8 lo8 lob8 avdd avss dacdrv

* wire loads: y2 runs past all eight comparators, each tap to two of them
xwyp y2p avss cparasitic c=60f
xwyn y2n avss cparasitic c=60f
xw7p t7p avss cparasitic c=20f
xw5p t5p avss cparasitic c=20f
xw3p t3p avss cparasitic c=20f
xw1p t1p avss cparasitic c=20f
xw1n t1n avss cparasitic c=20f
xw3n t3n avss cparasitic c=20f
xw5n t5n avss cparasitic c=20f
xw7n t7n avss cparasitic c=20f
.ends quantizer

* First integrator: bottom-plate sampler, eight-unit DAC switches, OTA1 and Ci1; the DAC drivers sit in the quantizer
.subckt int1 vinp vinn vrefp vrefn vcmi y1p y1n o1p o1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ibias avdd avss

* 1 pF unit, 664 um2: sigma about 0.04 % per unit; Cs and Ci1 are eight units each
.param side=25.77u

* input sampling, bottom plates on the delayed phases
xsip vinp bsp ph1d ph1db avdd avss tgate
xsin vinn bsn ph1d ph1db avdd avss tgate
xsbs1 bsp bsn ph2d ph2db avdd avss tgate
xsbs2 bsp bsn ph2d ph2db avdd avss tgate

* top plates of Cs and the DAC, VCMI in phase 1 and virtual ground in phase 2. The phase 2
* switch is four gates and the bottom-plate short two, because their resistance with the
* 16 pF of Cs and the DAC adds to the settling time constant.
xtcp tp vcmi ph1 ph1b avdd avss tgate
xtcn tn vcmi ph1 ph1b avdd avss tgate
xtvp1 tp vgp ph2 ph2b avdd avss tgate
xtvp2 tp vgp ph2 ph2b avdd avss tgate
xtvp3 tp vgp ph2 ph2b avdd avss tgate
xtvp4 tp vgp ph2 ph2b avdd avss tgate
xtvn1 tn vgn ph2 ph2b avdd avss tgate
xtvn2 tn vgn ph2 ph2b avdd avss tgate
xtvn3 tn vgn ph2 ph2b avdd avss tgate
xtvn4 tn vgn ph2 ph2b avdd avss tgate

* Cs, p side
xcsp1 tp bsp cap_cmim w={side} l={side}
xcsp2 tp bsp cap_cmim w={side} l={side}
xcsp3 tp bsp cap_cmim w={side} l={side}
xcsp4 tp bsp cap_cmim w={side} l={side}
xcsp5 tp bsp cap_cmim w={side} l={side}
xcsp6 tp bsp cap_cmim w={side} l={side}
xcsp7 tp bsp cap_cmim w={side} l={side}
xcsp8 tp bsp cap_cmim w={side} l={side}

* Cs, n side
xcsn1 tn bsn cap_cmim w={side} l={side}
xcsn2 tn bsn cap_cmim w={side} l={side}
xcsn3 tn bsn cap_cmim w={side} l={side}
xcsn4 tn bsn cap_cmim w={side} l={side}
xcsn5 tn bsn cap_cmim w={side} l={side}
xcsn6 tn bsn cap_cmim w={side} l={side}
xcsn7 tn bsn cap_cmim w={side} l={side}
xcsn8 tn bsn cap_cmim w={side} l={side}

* DAC unit 1
xcup1 tp dp1 cap_cmim w={side} l={side}
xcun1 tn dn1 cap_cmim w={side} l={side}
xdsh1 dp1 dn1 ph1d ph1db avdd avss tgate
xdhp1 dp1 vrefp hi1 hib1 avdd avss tgate
xdlp1 dp1 vrefn lo1 lob1 avdd avss tgate
xdhn1 dn1 vrefn hi1 hib1 avdd avss tgate
xdln1 dn1 vrefp lo1 lob1 avdd avss tgate

* DAC unit 2
xcup2 tp dp2 cap_cmim w={side} l={side}
xcun2 tn dn2 cap_cmim w={side} l={side}
xdsh2 dp2 dn2 ph1d ph1db avdd avss tgate
xdhp2 dp2 vrefp hi2 hib2 avdd avss tgate
xdlp2 dp2 vrefn lo2 lob2 avdd avss tgate
xdhn2 dn2 vrefn hi2 hib2 avdd avss tgate
xdln2 dn2 vrefp lo2 lob2 avdd avss tgate

* DAC unit 3
xcup3 tp dp3 cap_cmim w={side} l={side}
xcun3 tn dn3 cap_cmim w={side} l={side}
xdsh3 dp3 dn3 ph1d ph1db avdd avss tgate
xdhp3 dp3 vrefp hi3 hib3 avdd avss tgate
xdlp3 dp3 vrefn lo3 lob3 avdd avss tgate
xdhn3 dn3 vrefn hi3 hib3 avdd avss tgate
xdln3 dn3 vrefp lo3 lob3 avdd avss tgate

* DAC unit 4
xcup4 tp dp4 cap_cmim w={side} l={side}
xcun4 tn dn4 cap_cmim w={side} l={side}
xdsh4 dp4 dn4 ph1d ph1db avdd avss tgate
xdhp4 dp4 vrefp hi4 hib4 avdd avss tgate
xdlp4 dp4 vrefn lo4 lob4 avdd avss tgate
xdhn4 dn4 vrefn hi4 hib4 avdd avss tgate
xdln4 dn4 vrefp lo4 lob4 avdd avss tgate

* DAC unit 5
xcup5 tp dp5 cap_cmim w={side} l={side}
xcun5 tn dn5 cap_cmim w={side} l={side}
xdsh5 dp5 dn5 ph1d ph1db avdd avss tgate
xdhp5 dp5 vrefp hi5 hib5 avdd avss tgate
xdlp5 dp5 vrefn lo5 lob5 avdd avss tgate
xdhn5 dn5 vrefn hi5 hib5 avdd avss tgate
xdln5 dn5 vrefp lo5 lob5 avdd avss tgate

* DAC unit 6
xcup6 tp dp6 cap_cmim w={side} l={side}
xcun6 tn dn6 cap_cmim w={side} l={side}
xdsh6 dp6 dn6 ph1d ph1db avdd avss tgate
xdhp6 dp6 vrefp hi6 hib6 avdd avss tgate
xdlp6 dp6 vrefn lo6 lob6 avdd avss tgate
xdhn6 dn6 vrefn hi6 hib6 avdd avss tgate
xdln6 dn6 vrefp lo6 lob6 avdd avss tgate

* DAC unit 7
xcup7 tp dp7 cap_cmim w={side} l={side}
xcun7 tn dn7 cap_cmim w={side} l={side}
xdsh7 dp7 dn7 ph1d ph1db avdd avss tgate
xdhp7 dp7 vrefp hi7 hib7 avdd avss tgate
xdlp7 dp7 vrefn lo7 lob7 avdd avss tgate
xdhn7 dn7 vrefn hi7 hib7 avdd avss tgate
xdln7 dn7 vrefp lo7 lob7 avdd avss tgate

* DAC unit 8
xcup8 tp dp8 cap_cmim w={side} l={side}
xcun8 tn dn8 cap_cmim w={side} l={side}
xdsh8 dp8 dn8 ph1d ph1db avdd avss tgate
xdhp8 dp8 vrefp hi8 hib8 avdd avss tgate
xdlp8 dp8 vrefn lo8 lob8 avdd avss tgate
xdhn8 dn8 vrefn hi8 hib8 avdd avss tgate
xdln8 dn8 vrefp lo8 lob8 avdd avss tgate

* OTA1; its outn is y1p, so Ci1 from vgp to y1p closes the loop. The OTA outputs are brought
* out as o1p and o1n apart from y1p and y1n, which the level above joins to them, so that a
* loop bench can open the loop between the two.
xota vgp vgn o1n o1p vcmi ibias ph1 ph1b ph2 ph2b rst rstb avdd avss ota1

* Ci1, p side
xcip1 vgp y1p cap_cmim w={side} l={side}
xcip2 vgp y1p cap_cmim w={side} l={side}
xcip3 vgp y1p cap_cmim w={side} l={side}
xcip4 vgp y1p cap_cmim w={side} l={side}
xcip5 vgp y1p cap_cmim w={side} l={side}
xcip6 vgp y1p cap_cmim w={side} l={side}
xcip7 vgp y1p cap_cmim w={side} l={side}
xcip8 vgp y1p cap_cmim w={side} l={side}

* Ci1, n side
xcin1 vgn y1n cap_cmim w={side} l={side}
xcin2 vgn y1n cap_cmim w={side} l={side}
xcin3 vgn y1n cap_cmim w={side} l={side}
xcin4 vgn y1n cap_cmim w={side} l={side}
xcin5 vgn y1n cap_cmim w={side} l={side}
xcin6 vgn y1n cap_cmim w={side} l={side}
xcin7 vgn y1n cap_cmim w={side} l={side}
xcin8 vgn y1n cap_cmim w={side} l={side}

* reset across Ci1
xrsp vgp y1p rst rstb avdd avss tgate
xrsn vgn y1n rst rstb avdd avss tgate

.ends int1

* Second integrator: sums x, 2 u1 and the running sum of u1 at its own input
.subckt int2 vinp vinn y1p y1n y2p y2n o2p o2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ibias avdd avss

* 125 fF unit, 82 um2: Ci2 is one unit, Cx2 four, Cy2d eight and Cy2s four
.param side=9.075u

* Cy2s sampling of y1 on its bottom plates, tops on vmid in phase 1
xyp y1p bysp ph1d ph1db avdd avss tgate
xyn y1n bysn ph1d ph1db avdd avss tgate
xysh bysp bysn ph2d ph2db avdd avss tgate
xtmp typ vmid ph1 ph1b avdd avss tgate
xtmn tyn vmid ph1 ph1b avdd avss tgate

* Cy2s dumps cross-coupled: the y1p sample goes to vg2n, which Cy2d from y1n feeds
xtvp typ vg2n ph2 ph2b avdd avss tgate
xtvn tyn vg2p ph2 ph2b avdd avss tgate

* Cy2s
xcysp1 typ bysp cap_cmim w={side} l={side}
xcysp2 typ bysp cap_cmim w={side} l={side}
xcysp3 typ bysp cap_cmim w={side} l={side}
xcysp4 typ bysp cap_cmim w={side} l={side}
xcysn1 tyn bysn cap_cmim w={side} l={side}
xcysn2 tyn bysn cap_cmim w={side} l={side}
xcysn3 tyn bysn cap_cmim w={side} l={side}
xcysn4 tyn bysn cap_cmim w={side} l={side}

* Cx2, unswitched from the sense lines
xcxp1 vg2p vinp cap_cmim w={side} l={side}
xcxp2 vg2p vinp cap_cmim w={side} l={side}
xcxp3 vg2p vinp cap_cmim w={side} l={side}
xcxp4 vg2p vinp cap_cmim w={side} l={side}
xcxn1 vg2n vinn cap_cmim w={side} l={side}
xcxn2 vg2n vinn cap_cmim w={side} l={side}
xcxn3 vg2n vinn cap_cmim w={side} l={side}
xcxn4 vg2n vinn cap_cmim w={side} l={side}

* Cy2d from y1. Its vg2 plate is connected only while ph1d is high, so the settling y1 does
* not see vg2 move in phase 2, and Cy2d delivers its charge in phase 1, before the decision.
* The switch opens after the decision while vg2 is quiet, and it sits at the virtual ground,
* where its charge injection does not depend on y1.
xydp ydp vg2p ph1d ph1db avdd avss tgate
xydn ydn vg2n ph1d ph1db avdd avss tgate
xcydp1 ydp y1p cap_cmim w={side} l={side}
xcydp2 ydp y1p cap_cmim w={side} l={side}
xcydp3 ydp y1p cap_cmim w={side} l={side}
xcydp4 ydp y1p cap_cmim w={side} l={side}
xcydp5 ydp y1p cap_cmim w={side} l={side}
xcydp6 ydp y1p cap_cmim w={side} l={side}
xcydp7 ydp y1p cap_cmim w={side} l={side}
xcydp8 ydp y1p cap_cmim w={side} l={side}
xcydn1 ydn y1n cap_cmim w={side} l={side}
xcydn2 ydn y1n cap_cmim w={side} l={side}
xcydn3 ydn y1n cap_cmim w={side} l={side}
xcydn4 ydn y1n cap_cmim w={side} l={side}
xcydn5 ydn y1n cap_cmim w={side} l={side}
xcydn6 ydn y1n cap_cmim w={side} l={side}
xcydn7 ydn y1n cap_cmim w={side} l={side}
xcydn8 ydn y1n cap_cmim w={side} l={side}

* OTA2; its outn is y2p, and Ci2 from vg2p to y2p closes the loop. As in int1, the outputs
* o2p and o2n are joined to y2p and y2n by the level above.
xota vg2p vg2n o2n o2p vmid ibias ph1 ph1b ph2 ph2b rst rstb avdd avss ota2
xcip vg2p y2p cap_cmim w={side} l={side}
xcin vg2n y2n cap_cmim w={side} l={side}

* reset across Ci2
xrsp vg2p y2p rst rstb avdd avss tgate
xrsn vg2n y2n rst rstb avdd avss tgate

* wire loads
xwvp vg2p avss cparasitic c=30f
xwvn vg2n avss cparasitic c=30f
xwyp y1p avss cparasitic c=80f
xwyn y1n avss cparasitic c=80f
xwop y2p avss cparasitic c=60f
xwon y2n avss cparasitic c=60f
.ends int2

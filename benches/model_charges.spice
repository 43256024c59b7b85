* Model parameters: charge packets through the first integrator, its switches, DAC drivers and loads
* The model bench writes the phases, the DAC code lines (q1..q8, qb1..qb8) and a time grid
* ahead of this deck, and the stop time. The run starts 100 ns before the end of a phase 2 with
* both integrators in reset and DAC code 4, so that the DAC units' bottom plates sit at the
* references' levels from the operating point on. RST is released early in that phase 2, and a
* chosen code is then clocked into each phase 2.

* first integrator, bias cell, second integrator and quantizer, in the same order in every model
* deck, so that a mismatch seed draws these devices alike in each of them
xint1 vip vin vrefp vrefn vcmi y1p y1n y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib1 avdd 0 int1
xbias vcmi ib1 ib2 avdd 0 bias
xint2 vip vin y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib2 avdd 0 int2
xquant y2p y2n 0 0 c1 c2 c3 c4 c5 c6 c7 c8
+ khi1 khib1 klo1 klob1 khi2 khib2 klo2 klob2 khi3 khib3 klo3 klob3 khi4 khib4 klo4 klob4 khi5 khib5 klo5 klob5 khi6 khib6 klo6 klob6 khi7 khib7 klo7 klob7 khi8 khib8 klo8 klob8
+ vmid avdd 0 quantizer

* VCMI and the ladder centre decoupled as in the modulator
xdcm vcmi 0 cap_cmim w=81.6u l=81.6u
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

* supply, references through 100 ohm, sense lines on the rail through Rin
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100
vsen sens 0 {vcore}
xrip sens vip 0 rppd w=1u l=19u b=0
xrin sens vin 0 rppd w=1u l=19u b=0

* DAC drivers beside the quantizer's own, whose latches sit still: the comparators are held in
* precharge, a load on y2, and their kickback enters the model through the measured thresholds
xdrv1 q1 qb1 dacen hi1 hib1 lo1 lob1 avdd 0 dacdrv
xdrv2 q2 qb2 dacen hi2 hib2 lo2 lob2 avdd 0 dacdrv
xdrv3 q3 qb3 dacen hi3 hib3 lo3 lob3 avdd 0 dacdrv
xdrv4 q4 qb4 dacen hi4 hib4 lo4 lob4 avdd 0 dacdrv
xdrv5 q5 qb5 dacen hi5 hib5 lo5 lob5 avdd 0 dacdrv
xdrv6 q6 qb6 dacen hi6 hib6 lo6 lob6 avdd 0 dacdrv
xdrv7 q7 qb7 dacen hi7 hib7 lo7 lob7 avdd 0 dacdrv
xdrv8 q8 qb8 dacen hi8 hib8 lo8 lob8 avdd 0 dacdrv

* RST from the operating point until 10 ns. In reset each OTA's reset amplifier holds its outputs'
* mean near VCMI or the ladder centre. The operating point holds both lines at their levels (.ic),
* and the short reset after it leaves them close.
vrst rsts 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vrstb rstbs 0 pwl(0 0 10n 0 11n {vdd})
.ic v(vcmi)={4*vdd/11} v(vmid)={vdd/2}
rrst rsts rst 50
rrstb rstbs rstb 50
.nodeset v(xbias.nb)=1.0 v(xbias.pb)={vdd-1.3}

* KLU is faster than the default sparse solver on the extracted core
.option klu

* phases at the AVDD level through 50 ohm from the bench's sources (p1s and so on)
rph1 p1s ph1 50
rph1b p1bs ph1b 50
rph1d p1ds ph1d 50
rph1db p1dbs ph1db 50
rph2 p2s ph2 50
rph2b p2bs ph2b 50
rph2d p2ds ph2d 50
rph2db p2dbs ph2db 50
rdacen dacens dacen 50

.save v(y1p) v(y1n) v(y2p) v(y2n)
.tran 1n {stop} 0 20n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata charges.txt v(y1p) v(y1n) v(y2p) v(y2n)
.endc

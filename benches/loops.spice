* Shared fixture of the loop benches: int1, int2 and the quantizer with static clocks
.include $ROOT/netlist/int1.spice
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

* Each phase has its own copy of int1, int2 and the quantizer with the clocks held static.
* The comparators are held in reset in both, where their inputs load y2 least. With the
* latches held in their decision the operating point did not converge beside these loops.
* The differential loops open between each OTA's outputs and its integrator's outputs, where
* the bench joins them through zero-volt sources (Middlebrook double injection). The CMFB
* loops open across each OTA's resistor between cmfb and cmg.

* int1, int2 and the quantizer, whose latches hold code 4 (nodeset below)
.subckt pair y1p y1n y2p y2n vrefp vrefn vcmi vinp vinn vmid
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp ib1 ib2 avdd1 avdd2 avdd avss
xint1 vinp vinn vrefp vrefn vcmi y1p y1n o1p o1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib1 avdd1 avss int1
xint2 vinp vinn y1p y1n y2p y2n o2p o2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib2 avdd2 avss int2

* loop openings, shorts but where a bench sets an AC value
vl1p y1p o1p 0
vl1n y1n o1n 0
vl2p y2p o2p 0
vl2n y2n o2n 0
xquant y2p y2n cmp ph2d q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd avss quantizer
xdmid vmid avss cap_cmim w=81.6u l=81.6u

* DC feedback around both integrators, open at every frequency of interest
lf1p y1p xint1.vgp 1e12
lf1n y1n xint1.vgn 1e12
lf2p y2p xint2.vg2p 1e12
lf2n y2n xint2.vg2n 1e12

* DC levels for the plates that only capacitors and open switches hold
rbsp xint1.bsp vcmi 1g
rbsn xint1.bsn vcmi 1g
rbyp xint2.bysp vcmi 1g
rbyn xint2.bysn vcmi 1g
rydp xint2.ydp vmid 1g
rydn xint2.ydn vmid 1g

* The SC CMFB holds its state in charge, so its node has no DC solution of its own, and
* a .nodeset cannot hold it against rshunt. A DC-only loop through a huge inductor puts
* cmfb where the output common mode equals vcm, as the CMFB does in steady state.
bcm1 cms1 avss v = v(xint1.xota.vbc) + 10*((v(o1p) + v(o1n))/2 - v(vcmi))
lcm1 cms1 xint1.xota.cmfb 1e12
bcm2 cms2 avss v = v(xint2.xota.vbc) + 10*((v(o2p) + v(o2n))/2 - v(vmid))
lcm2 cms2 xint2.xota.cmfb 1e12

* CMFB loop openings across each OTA's resistor, off but where a bench sets an AC value, and
* zero-volt taps that bring both ends of each opening up to this level for the probes
icv1 xint1.xota.cmfb xint1.xota.cmg dc 0 ac 0
ici1 0 xint1.xota.cmg dc 0 ac 0
icv2 xint2.xota.cmfb xint2.xota.cmg dc 0 ac 0
ici2 0 xint2.xota.cmg dc 0 ac 0
vcf1 cmfb1 xint1.xota.cmfb 0
vcg1 cmg1 xint1.xota.cmg 0
vcf2 cmfb2 xint2.xota.cmfb 0
vcg2 cmg2 xint2.xota.cmg 0

* each reset amplifier's output, idle once RST is low, at its diode's level below AVDD: without
* it the operating point at ss_cold and ff_cold needed source stepping
.nodeset v(xint1.xota.da)={vdd-0.45} v(xint2.xota.da)={vdd-0.45}
.ends pair

* supplies, bias currents, references and VCMI as in the modulator
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100
vcm0 vcm0 0 1.2
rcm vcm0 vcmi 10k
xccm vcmi 0 cap_cmim w=81.65u l=81.65u
vsen sens 0 {vcore}
xrip sens vinp 0 rppd w=1u l=19u b=0
xrin sens vinn 0 rppd w=1u l=19u b=0
ib12 ib12 0 10u
ib22 ib22 0 10u
ib11 ib11 0 10u
ib21 ib21 0 10u

* comparator latches at code 4, where y2 sits in DC
.nodeset v(xa.q1)={vdd} v(xa.q2)={vdd} v(xa.q3)={vdd} v(xa.q4)={vdd} v(xa.q5)=0 v(xa.q6)=0 v(xa.q7)=0 v(xa.q8)=0
.nodeset v(xb.q1)={vdd} v(xb.q2)={vdd} v(xb.q3)={vdd} v(xb.q4)={vdd} v(xb.q5)=0 v(xb.q6)=0 v(xb.q7)=0 v(xb.q8)=0

* integrator outputs and virtual grounds at their common modes: without them the operating point
* failed at ss_hot and ss_cold (gmin and source stepping)
.nodeset v(xa.o1p)=1.2 v(xa.o1n)=1.2 v(xb.o1p)=1.2 v(xb.o1n)=1.2
.nodeset v(xa.xint1.vgp)=1.2 v(xa.xint1.vgn)=1.2 v(xb.xint1.vgp)=1.2 v(xb.xint1.vgn)=1.2
* OTA2's CMFB node near its level helps at the 3.0 V corners only; at tt it made the operating
* point fail (note 65). Its outputs are left free: with the trimmed OTA2 a nodeset on them kept
* the operating point from converging at ss_cold (note 93).
.if (vdd < 3.15)
.nodeset v(xa.xint2.xota.cmfb)={vdd-0.86} v(xb.xint2.xota.cmfb)={vdd-0.86}
.endif


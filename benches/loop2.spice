* OTA2 loop gain in the modulator's integrators, phase 2 and phase 1
.include $ROOT/netlist/int1.spice
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

* Each phase has its own copy of int1, int2 and the quantizer with the clocks held static.
* The comparators are held in reset in both, where their inputs load y2 least. With the
* latches held in their decision the operating point did not converge beside these loops.
* The differential loops open at int2's zero-volt output probes (Middlebrook double
* injection), the CMFB loop across the OTA's 1k resistor between cmfb and cmg.

* int1, int2 and the quantizer, whose latches hold code 4 (nodeset below)
.subckt pair y1p y1n y2p y2n vrefp vrefn vcmi vinp vinn vmid
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp ib1 ib2 avdd2 avdd avss
xint1 vinp vinn vrefp vrefn vcmi y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib1 avdd avss int1
xint2 vinp vinn y1p y1n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib2 avdd2 avss int2
xquant y2p y2n cmp ph2d avss q1 q2 q3 q4 q5 q6 q7 q8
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
bcm1 cms1 avss v = v(xint1.xota.vbc) + 10*((v(xint1.oy1p) + v(xint1.oy1n))/2 - v(vcmi))
lcm1 cms1 xint1.xota.cmfb 1e12
bcm2 cms2 avss v = v(xint2.xota.vbc) + 10*((v(xint2.oy2p) + v(xint2.oy2n))/2 - v(vmid))
lcm2 cms2 xint2.xota.cmfb 1e12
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

* phase 2 copy
vp2 p2 0 {vdd}
xb p2y1p p2y1n p2y2p p2y2n vrefp vrefn vcmi vinp vinn p2mid
+ 0 p2 p2 0 0 p2 p2 0 0 ib12 ib22 p2dd2 avdd 0 pair
vdd2 avdd p2dd2 0
izp2 0 p2y2p dc 0 ac 0
izn2 0 p2y2n dc 0 ac 0

* phase 1 copy
vp1 p1 0 {vdd}
xa p1y1p p1y1n p1y2p p1y2n vrefp vrefn vcmi vinp vinn p1mid
+ p1 0 0 p1 p1 0 0 p1 0 ib11 ib21 p1dd2 avdd 0 pair
vdd1 avdd p1dd2 0
izp1 0 p1y2p dc 0 ac 0
izn1 0 p1y2n dc 0 ac 0

* CMFB injection across each OTA2 resistor, and a replica to read its value
icv2 xb.xint2.xota.cmfb xb.xint2.xota.cmg dc 0 ac 0
ici2 0 xb.xint2.xota.cmg dc 0 ac 0
icv1 xa.xint2.xota.cmfb xa.xint2.xota.cmg dc 0 ac 0
ici1 0 xa.xint2.xota.cmg dc 0 ac 0
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
op

* OTA2 supply current, less the 10 uA that the bias sinks through its ibias diode
let idd = 1e6*max(i(vdd1), i(vdd2)) - 10
set ota2_ua = "$&idd"

* voltage injection, differential at the outputs and at the CMFB resistors
alter v.xb.xint2.vprp acmag=0.5
alter v.xb.xint2.vprn acmag=-0.5
alter v.xa.xint2.vprp acmag=0.5
alter v.xa.xint2.vprn acmag=-0.5
alter icv2 acmag=1
alter icv1 acmag=1
ac dec 40 1k 2g
alter v.xb.xint2.vprp acmag=0
alter v.xb.xint2.vprn acmag=0
alter v.xa.xint2.vprp acmag=0
alter v.xa.xint2.vprn acmag=0
alter icv2 acmag=0
alter icv1 acmag=0

* current injection; the circuit is symmetric, so the differential and CMFB loops do not mix
alter izp2 acmag=0.5
alter izn2 acmag=-0.5
alter izp1 acmag=0.5
alter izn1 acmag=-0.5
alter ici2 acmag=1
alter ici1 acmag=1
ac dec 40 1k 2g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) for each loop
let rcm = real(ac1.v(rrep))
let tv2 = -(ac1.v(xb.xint2.oy2p) - ac1.v(xb.xint2.oy2n))/(ac1.v(p2y2p) - ac1.v(p2y2n))
let ir2 = -(ac2.i(v.xb.xint2.vprp) - ac2.i(v.xb.xint2.vprn))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(xa.xint2.oy2p) - ac1.v(xa.xint2.oy2n))/(ac1.v(p1y2p) - ac1.v(p1y2n))
let ir1 = -(ac2.i(v.xa.xint2.vprp) - ac2.i(v.xa.xint2.vprn))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tvc2 = -(ac1.v(xb.xint2.xota.cmg) - rcm)/ac1.v(xb.xint2.xota.cmg)
let irc2 = (ac2.v(xb.xint2.xota.cmfb) - ac2.v(xb.xint2.xota.cmg))/rcm
let tic2 = -irc2/(irc2 + 1)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tvc1 = -(ac1.v(xa.xint2.xota.cmg) - rcm)/ac1.v(xa.xint2.xota.cmg)
let irc1 = (ac2.v(xa.xint2.xota.cmfb) - ac2.v(xa.xint2.xota.cmg))/rcm
let tic1 = -irc1/(irc1 + 1)
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)

let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let tc2db = db(tc2)
let tc2ph = 180/pi*cph(tc2)
let tc1db = db(tc1)
let tc1ph = 180/pi*cph(tc1)
meas ac ugf2_hz when t2db=0
meas ac ph2 find t2ph when t2db=0
meas ac ugf1_hz when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac phc2 find tc2ph when tc2db=0
meas ac phc1 find tc1ph when tc1db=0
let pm2_deg = 180 + ph2
let pm1_deg = 180 + ph1
let pm_deg = min(pm1_deg, pm2_deg)
let cm_pm_deg = 180 + min(phc1, phc2)

* open-loop gain from the OTA's own input to its output at 1 kHz, far below its first pole
let a2 = (ac1.v(xb.xint2.oy2n) - ac1.v(xb.xint2.oy2p))/(ac1.v(xb.xint2.vg2p) - ac1.v(xb.xint2.vg2n))
let a1 = (ac1.v(xa.xint2.oy2n) - ac1.v(xa.xint2.oy2p))/(ac1.v(xa.xint2.vg2p) - ac1.v(xa.xint2.vg2n))
let dc_gain_db = min(db(a1[0]), db(a2[0]))
let ota2_ua = $ota2_ua
print pm_deg cm_pm_deg pm1_deg pm2_deg ugf1_hz ugf2_hz dc_gain_db ota2_ua
.endc
.end

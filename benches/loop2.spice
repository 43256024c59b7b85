* OTA2 loop gain in the modulator's integrators, phase 2 and phase 1
.include $ROOT/benches/loops.spice

* phase 2 copy
vp2 p2 0 {vdd}
xb p2y1p p2y1n p2y2p p2y2n vrefp vrefn vcmi vinp vinn p2mid
+ 0 p2 p2 0 0 p2 p2 0 0 ib12 ib22 avdd p2dd2 avdd 0 pair
vdd2 avdd p2dd2 0
izp2 0 p2y2p dc 0 ac 0
izn2 0 p2y2n dc 0 ac 0

* phase 1 copy
vp1 p1 0 {vdd}
xa p1y1p p1y1n p1y2p p1y2n vrefp vrefn vcmi vinp vinn p1mid
+ p1 0 0 p1 p1 0 0 p1 0 ib11 ib21 avdd p1dd2 avdd 0 pair
vdd1 avdd p1dd2 0
izp1 0 p1y2p dc 0 ac 0
izn1 0 p1y2n dc 0 ac 0

* a replica of the CMFB resistor to read its value; the injections sit in the fixture
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
* Every analysis solves its operating point afresh, which takes minutes here, so there is no
* separate op: the first AC analysis keeps its own (op1) for the supply current
option keepopinfo

* voltage injection, differential at the outputs and at the CMFB resistors
alter v.xb.vl2p acmag=0.5
alter v.xb.vl2n acmag=-0.5
alter v.xa.vl2p acmag=0.5
alter v.xa.vl2n acmag=-0.5
alter i.xb.icv2 acmag=1
alter i.xa.icv2 acmag=1
ac dec 40 1k 2g
alter v.xb.vl2p acmag=0
alter v.xb.vl2n acmag=0
alter v.xa.vl2p acmag=0
alter v.xa.vl2n acmag=0
alter i.xb.icv2 acmag=0
alter i.xa.icv2 acmag=0

* current injection; the circuit is symmetric, so the differential and CMFB loops do not mix
alter izp2 acmag=0.5
alter izn2 acmag=-0.5
alter izp1 acmag=0.5
alter izn1 acmag=-0.5
alter i.xb.ici2 acmag=1
alter i.xa.ici2 acmag=1
ac dec 40 1k 2g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) for each loop
let rcm = real(ac1.v(rrep))
let tv2 = -(ac1.v(xb.o2p) - ac1.v(xb.o2n))/(ac1.v(p2y2p) - ac1.v(p2y2n))
let ir2 = -(ac2.i(v.xb.vl2p) - ac2.i(v.xb.vl2n))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(xa.o2p) - ac1.v(xa.o2n))/(ac1.v(p1y2p) - ac1.v(p1y2n))
let ir1 = -(ac2.i(v.xa.vl2p) - ac2.i(v.xa.vl2n))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tvc2 = -(ac1.v(xb.cmg2) - rcm)/ac1.v(xb.cmg2)
let irc2 = (ac2.v(xb.cmfb2) - ac2.v(xb.cmg2))/rcm
let tic2 = -irc2/(irc2 + 1)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tvc1 = -(ac1.v(xa.cmg2) - rcm)/ac1.v(xa.cmg2)
let irc1 = (ac2.v(xa.cmfb2) - ac2.v(xa.cmg2))/rcm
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
let a2 = (ac1.v(xb.o2n) - ac1.v(xb.o2p))/(ac1.v(xb.xint2.vg2p) - ac1.v(xb.xint2.vg2n))
let a1 = (ac1.v(xa.o2n) - ac1.v(xa.o2p))/(ac1.v(xa.xint2.vg2p) - ac1.v(xa.xint2.vg2n))
let dc_gain_db = min(db(a1[0]), db(a2[0]))
* OTA2 supply current, less the 10 uA that the bias sinks through its ibias diode
let ota2_ua = 1e6*max(op1.vdd1#branch, op1.vdd2#branch) - 10
print pm_deg cm_pm_deg pm1_deg pm2_deg ugf1_hz ugf2_hz dc_gain_db ota2_ua
.endc
.end

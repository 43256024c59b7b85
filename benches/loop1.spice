* OTA1 loop gain in the modulator's integrators, phase 2 and phase 1
.include $ROOT/benches/loops.spice

* phase 2 copy
vp2 p2 0 {vdd}
xb p2y1p p2y1n p2y2p p2y2n vrefp vrefn vcmi vinp vinn p2mid
+ 0 p2 p2 0 0 p2 p2 0 0 ib12 ib22 p2dd1 avdd avdd 0 pair
vdd2 avdd p2dd1 0
izp2 0 p2y1p dc 0 ac 0
izn2 0 p2y1n dc 0 ac 0

* phase 1 copy
vp1 p1 0 {vdd}
xa p1y1p p1y1n p1y2p p1y2n vrefp vrefn vcmi vinp vinn p1mid
+ p1 0 0 p1 p1 0 0 p1 0 ib11 ib21 avdd avdd avdd 0 pair
izp1 0 p1y1p dc 0 ac 0
izn1 0 p1y1n dc 0 ac 0

* a replica of the CMFB resistor to read its value; the injection sits in the fixture
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
* Every analysis solves its operating point afresh, which takes minutes here, so there is no
* separate op: the first AC analysis keeps its own (op1) for the supply current
option keepopinfo

* differential, voltage injection
alter v.xb.vl1p acmag=0.5
alter v.xb.vl1n acmag=-0.5
alter v.xa.vl1p acmag=0.5
alter v.xa.vl1n acmag=-0.5
ac dec 40 1k 2g
alter v.xb.vl1p acmag=0
alter v.xb.vl1n acmag=0
alter v.xa.vl1p acmag=0
alter v.xa.vl1n acmag=0

* differential, current injection
alter izp2 acmag=0.5
alter izn2 acmag=-0.5
alter izp1 acmag=0.5
alter izn1 acmag=-0.5
ac dec 40 1k 2g
alter izp2 acmag=0
alter izn2 acmag=0
alter izp1 acmag=0
alter izn1 acmag=0

* CMFB, voltage injection then current injection, apart from the differential ones: the drawn
* core is not exactly symmetric, and a common-mode injection there moved the differential margin
alter i.xb.icv1 acmag=1
ac dec 40 1k 2g
alter i.xb.icv1 acmag=0
alter i.xb.ici1 acmag=1
ac dec 40 1k 2g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) for each loop
let tv2 = -(ac1.v(xb.o1p) - ac1.v(xb.o1n))/(ac1.v(p2y1p) - ac1.v(p2y1n))
let ir2 = -(ac2.i(v.xb.vl1p) - ac2.i(v.xb.vl1n))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(xa.o1p) - ac1.v(xa.o1n))/(ac1.v(p1y1p) - ac1.v(p1y1n))
let ir1 = -(ac2.i(v.xa.vl1p) - ac2.i(v.xa.vl1n))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let rcm = real(ac3.v(rrep))
let tvc = -(ac3.v(xb.cmg1) - rcm)/ac3.v(xb.cmg1)
let irc = (ac4.v(xb.cmfb1) - ac4.v(xb.cmg1))/rcm
let tic = -irc/(irc + 1)
let tc = (tvc*tic - 1)/(tvc + tic + 2)

let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_hz when t2db=0
meas ac ph2 find t2ph when t2db=0
meas ac ugf1_hz when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac cm_ugf_hz when tcdb=0
meas ac phc find tcph when tcdb=0
let pm_deg = 180 + ph2
let pm1_deg = 180 + ph1
let cm_pm_deg = 180 + phc
* OTA1 supply current, less the 10 uA that the bias sinks through its ibias diode
let ota1_ua = 1e6*op1.vdd2#branch - 10
print pm_deg cm_pm_deg pm1_deg ugf_hz ugf1_hz cm_ugf_hz ota1_ua
.endc
.end

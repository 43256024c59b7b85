* OTA1 loop gain in the modulator's integrators, phase 2 and phase 1
.include $ROOT/netlist/int1.spice
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

* Each phase has its own copy of int1, int2 and the quantizer with the clocks held static.
* The comparators are held in reset in both, where their inputs load y2 least. With the
* latches held in their decision the operating point did not converge beside these loops.
* The differential loops open at int1's zero-volt output probes (Middlebrook double
* injection), the CMFB loop across the OTA's 1k resistor between cmfb and cmg.

* int1, int2 and the quantizer, whose latches hold code 4 (nodeset below)
.subckt pair y1p y1n y2p y2n vrefp vrefn vcmi vinp vinn vmid
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp ib1 ib2 avdd1 avdd avss
xint1 vinp vinn vrefp vrefn vcmi y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib1 avdd1 avss int1
xint2 vinp vinn y1p y1n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db avss avdd ib2 avdd avss int2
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
+ 0 p2 p2 0 0 p2 p2 0 0 ib12 ib22 p2dd1 avdd 0 pair
vdd2 avdd p2dd1 0
izp2 0 p2y1p dc 0 ac 0
izn2 0 p2y1n dc 0 ac 0

* phase 1 copy
vp1 p1 0 {vdd}
xa p1y1p p1y1n p1y2p p1y2n vrefp vrefn vcmi vinp vinn p1mid
+ p1 0 0 p1 p1 0 0 p1 0 ib11 ib21 avdd avdd 0 pair
izp1 0 p1y1p dc 0 ac 0
izn1 0 p1y1n dc 0 ac 0

* CMFB injection across the OTA1 resistor of the phase 2 copy, and a replica to read its value
icv xb.xint1.xota.cmfb xb.xint1.xota.cmg dc 0 ac 0
ici 0 xb.xint1.xota.cmg dc 0 ac 0
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
op

* OTA1 supply current, less the 10 uA that the bias sinks through its ibias diode
let idd = 1e6*i(vdd2) - 10
set ota1_ua = "$&idd"

* differential, voltage injection
alter v.xb.xint1.vprp acmag=0.5
alter v.xb.xint1.vprn acmag=-0.5
alter v.xa.xint1.vprp acmag=0.5
alter v.xa.xint1.vprn acmag=-0.5
ac dec 40 1k 2g
alter v.xb.xint1.vprp acmag=0
alter v.xb.xint1.vprn acmag=0
alter v.xa.xint1.vprp acmag=0
alter v.xa.xint1.vprn acmag=0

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

* CMFB, voltage injection then current injection
alter icv acmag=1
ac dec 40 1k 2g
alter icv acmag=0
alter ici acmag=1
ac dec 40 1k 2g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) for each loop
let tv2 = -(ac1.v(xb.xint1.oy1p) - ac1.v(xb.xint1.oy1n))/(ac1.v(p2y1p) - ac1.v(p2y1n))
let ir2 = -(ac2.i(v.xb.xint1.vprp) - ac2.i(v.xb.xint1.vprn))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(xa.xint1.oy1p) - ac1.v(xa.xint1.oy1n))/(ac1.v(p1y1p) - ac1.v(p1y1n))
let ir1 = -(ac2.i(v.xa.xint1.vprp) - ac2.i(v.xa.xint1.vprn))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let rcm = real(ac3.v(rrep))
let tvc = -(ac3.v(xb.xint1.xota.cmg) - rcm)/ac3.v(xb.xint1.xota.cmg)
let irc = (ac4.v(xb.xint1.xota.cmfb) - ac4.v(xb.xint1.xota.cmg))/rcm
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
let ota1_ua = $ota1_ua
print pm_deg cm_pm_deg pm1_deg ugf_hz ugf1_hz cm_ugf_hz ota1_ua
.endc
.end

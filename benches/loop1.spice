* OTA1 loop gain in the integrator networks of phase 2 and phase 1
* Middlebrook double injection at the OTA outputs for the differential loops, and
* across the cell's 1k resistor between cmfb and cmg for the CMFB loop

* one 8 pF bank of 1 pF units, as Cs and Ci1 in int1
.subckt bank8 a b
.param side=25.77u
xc1 a b cap_cmim w={side} l={side}
xc2 a b cap_cmim w={side} l={side}
xc3 a b cap_cmim w={side} l={side}
xc4 a b cap_cmim w={side} l={side}
xc5 a b cap_cmim w={side} l={side}
xc6 a b cap_cmim w={side} l={side}
xc7 a b cap_cmim w={side} l={side}
xc8 a b cap_cmim w={side} l={side}
.ends bank8

* one DAC unit pair at a fixed code: up = 1 puts dp on vrefp and dn on vrefn in phase 2
.subckt dacunit tp tn vrefp vrefn ph1 ph1b hi hib lo lob avdd avss
.param side=25.77u
xcup tp dp cap_cmim w={side} l={side}
xcun tn dn cap_cmim w={side} l={side}
xdsh dp dn ph1 ph1b avdd avss tgate
xdhp dp vrefp hi hib avdd avss tgate
xdlp dp vrefn lo lob avdd avss tgate
xdhn dn vrefn hi hib avdd avss tgate
xdln dn vrefp lo lob avdd avss tgate
rdp dp vrefp 1g
rdn dn vrefn 1g
.ends dacunit

* int1 around the OTA, clocks static, DAC at code 4, and the y1 load of int2
.subckt stage1 vgp vgn y1p y1n vcmi vrefp vrefn vmid ph1 ph1b ph2 ph2b avdd avss
.param unit=9.075u
xsip vsp bsp ph1 ph1b avdd avss tgate
xsin vsn bsn ph1 ph1b avdd avss tgate
xsbs bsp bsn ph2 ph2b avdd avss tgate
xtcp tp vcmi ph1 ph1b avdd avss tgate
xtcn tn vcmi ph1 ph1b avdd avss tgate
xtvp tp vgp ph2 ph2b avdd avss tgate
xtvn tn vgn ph2 ph2b avdd avss tgate
xcsp tp bsp bank8
xcsn tn bsn bank8
xu1 tp tn vrefp vrefn ph1 ph1b ph2 ph2b avss avdd avdd avss dacunit
xu2 tp tn vrefp vrefn ph1 ph1b ph2 ph2b avss avdd avdd avss dacunit
xu3 tp tn vrefp vrefn ph1 ph1b ph2 ph2b avss avdd avdd avss dacunit
xu4 tp tn vrefp vrefn ph1 ph1b ph2 ph2b avss avdd avdd avss dacunit
xu5 tp tn vrefp vrefn ph1 ph1b avss avdd ph2 ph2b avdd avss dacunit
xu6 tp tn vrefp vrefn ph1 ph1b avss avdd ph2 ph2b avdd avss dacunit
xu7 tp tn vrefp vrefn ph1 ph1b avss avdd ph2 ph2b avdd avss dacunit
xu8 tp tn vrefp vrefn ph1 ph1b avss avdd ph2 ph2b avdd avss dacunit
xcip vgp y1p bank8
xcin vgn y1n bank8
xrsp vgp y1p avss avdd avdd avss tgate
xrsn vgn y1n avss avdd avdd avss tgate
xwtp tp avss cparasitic c=120f
xwtn tn avss cparasitic c=120f
xwbp bsp avss cparasitic c=60f
xwbn bsn avss cparasitic c=60f
xwvp vgp avss cparasitic c=40f
xwvn vgn avss cparasitic c=40f

* sense lines at the common mode through Rin
vsense vsp vsn 0
rin vsn vcmi 5k

* int2 seen from y1: Cy2d into the OTA2 virtual ground, Cy2s sampling in phase 1
xyp y1p bysp ph1 ph1b avdd avss tgate
xyn y1n bysn ph1 ph1b avdd avss tgate
xysh bysp bysn ph2 ph2b avdd avss tgate
xtmp typ vmid ph1 ph1b avdd avss tgate
xtmn tyn vmid ph1 ph1b avdd avss tgate
xtyp typ vmid ph2 ph2b avdd avss tgate
xtyn tyn vmid ph2 ph2b avdd avss tgate
xcys1 typ bysp cap_cmim w={unit} l={unit}
xcys2 typ bysp cap_cmim w={unit} l={unit}
xcys3 typ bysp cap_cmim w={unit} l={unit}
xcys4 typ bysp cap_cmim w={unit} l={unit}
xcys5 tyn bysn cap_cmim w={unit} l={unit}
xcys6 tyn bysn cap_cmim w={unit} l={unit}
xcys7 tyn bysn cap_cmim w={unit} l={unit}
xcys8 tyn bysn cap_cmim w={unit} l={unit}
xcyd1 vmid y1p cap_cmim w={unit} l={unit}
xcyd2 vmid y1p cap_cmim w={unit} l={unit}
xcyd3 vmid y1p cap_cmim w={unit} l={unit}
xcyd4 vmid y1p cap_cmim w={unit} l={unit}
xcyd5 vmid y1p cap_cmim w={unit} l={unit}
xcyd6 vmid y1p cap_cmim w={unit} l={unit}
xcyd7 vmid y1p cap_cmim w={unit} l={unit}
xcyd8 vmid y1p cap_cmim w={unit} l={unit}
xcyd9 vmid y1n cap_cmim w={unit} l={unit}
xcyd10 vmid y1n cap_cmim w={unit} l={unit}
xcyd11 vmid y1n cap_cmim w={unit} l={unit}
xcyd12 vmid y1n cap_cmim w={unit} l={unit}
xcyd13 vmid y1n cap_cmim w={unit} l={unit}
xcyd14 vmid y1n cap_cmim w={unit} l={unit}
xcyd15 vmid y1n cap_cmim w={unit} l={unit}
xcyd16 vmid y1n cap_cmim w={unit} l={unit}
xwyp y1p avss cparasitic c=80f
xwyn y1n avss cparasitic c=80f

* DC paths for the nodes that only capacitors hold
rbsp bsp vcmi 1g
rbsn bsn vcmi 1g
rbyp bysp vmid 1g
rbyn bysn vmid 1g
rtp tp vcmi 1g
rtn tn vcmi 1g

* DC feedback around the integrator, open at every frequency of interest
lfp y1p vgp 1e12
lfn y1n vgn 1e12
.ends stage1

* supplies and references
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
vhi hi 0 {vdd}
vref1 vrp0 0 1.225
vref2 vrn0 0 1.175
rref1 vrp0 vrefp 100
rref2 vrn0 vrefn 100
vmid vmid 0 {vdd/2}
ib2 ibias2 0 10u
ib1 ibias1 0 10u
vcm0 vcm0 0 1.2
rcm2 vcm0 vcmi2 10k
xccm2 vcmi2 0 cap_cmim w=81.65u l=81.65u
rcm1 vcm0 vcmi1 10k
xccm1 vcmi1 0 cap_cmim w=81.65u l=81.65u

* phase 2 copy: OTA outputs oap, oan; the loop breaks between them and y1n, y1p
xnet2 vgp2 vgn2 y1p2 y1n2 vcmi2 vrefp vrefn vmid 0 hi hi 0 avdd 0 stage1
xph2 vgp2 vgn2 oap2 oan2 vcmi2 ibias2 0 hi hi 0 0 hi avdd 0 ota1
vzp2 y1p2 oan2 dc 0 ac 0
vzn2 y1n2 oap2 dc 0 ac 0
izp2 0 y1p2 dc 0 ac 0
izn2 0 y1n2 dc 0 ac 0

* phase 1 copy
xnet1 vgp1 vgn1 y1p1 y1n1 vcmi1 vrefp vrefn vmid hi 0 0 hi avdd 0 stage1
xph1 vgp1 vgn1 oap1 oan1 vcmi1 ibias1 hi 0 0 hi 0 hi avdd 0 ota1
vzp1 y1p1 oan1 dc 0 ac 0
vzn1 y1n1 oap1 dc 0 ac 0
izp1 0 y1p1 dc 0 ac 0
izn1 0 y1n1 dc 0 ac 0

* The switched-capacitor CMFB holds its state in charge, so no DC solution exists for it.
* A bench loop through a huge inductor sets cmfb where the output common mode equals vcm.
bcm2 cms2 0 v = v(xph2.vbc) + 10*((v(oap2)+v(oan2))/2 - v(vcmi2))
lcm2 cms2 xph2.cmfb 1e12
bcm1 cms1 0 v = v(xph1.vbc) + 10*((v(oap1)+v(oan1))/2 - v(vcmi1))
lcm1 cms1 xph1.cmfb 1e12

* CMFB injection across the cell's resistor, and a replica of it to read its value
icv xph2.cmfb xph2.cmg dc 0 ac 0
ici 0 xph2.cmg dc 0 ac 0
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
op

* differential, voltage injection
alter vzp2 acmag=0.5
alter vzn2 acmag=-0.5
alter vzp1 acmag=0.5
alter vzn1 acmag=-0.5
ac dec 40 1k 2g
alter vzp2 acmag=0
alter vzn2 acmag=0
alter vzp1 acmag=0
alter vzn1 acmag=0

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
let tv2 = -(ac1.v(oan2) - ac1.v(oap2))/(ac1.v(y1p2) - ac1.v(y1n2))
let ir2 = -(ac2.i(vzp2) - ac2.i(vzn2))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(oan1) - ac1.v(oap1))/(ac1.v(y1p1) - ac1.v(y1n1))
let ir1 = -(ac2.i(vzp1) - ac2.i(vzn1))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let rcm = real(ac3.v(rrep))
let tvc = -(ac3.v(xph2.cmg) - rcm)/ac3.v(xph2.cmg)
let irc = (ac4.v(xph2.cmfb) - ac4.v(xph2.cmg))/rcm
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
print pm_deg cm_pm_deg pm1_deg ugf_hz ugf1_hz cm_ugf_hz
.endc
.end

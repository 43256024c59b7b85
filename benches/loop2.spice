* OTA2 loop gain in the summing network of int2, phase 1 and phase 2
* Middlebrook double injection at the OTA outputs for the differential loop, and
* across the cell's 1k resistor between cmfb and cmg for the CMFB loop
.include $ROOT/netlist/quantizer.spice

* int2 around the OTA with clocks static; y1 and the sense lines come from the bench
.subckt stage2 vg2p vg2n y2p y2n vinp vinn y1p y1n vmid ph1 ph1b ph2 ph2b avdd avss
.param side=9.075u
xyp y1p bysp ph1 ph1b avdd avss tgate
xyn y1n bysn ph1 ph1b avdd avss tgate
xysh bysp bysn ph2 ph2b avdd avss tgate
xtmp typ vmid ph1 ph1b avdd avss tgate
xtmn tyn vmid ph1 ph1b avdd avss tgate
xtvp typ vg2n ph2 ph2b avdd avss tgate
xtvn tyn vg2p ph2 ph2b avdd avss tgate
xcysp1 typ bysp cap_cmim w={side} l={side}
xcysp2 typ bysp cap_cmim w={side} l={side}
xcysp3 typ bysp cap_cmim w={side} l={side}
xcysp4 typ bysp cap_cmim w={side} l={side}
xcysn1 tyn bysn cap_cmim w={side} l={side}
xcysn2 tyn bysn cap_cmim w={side} l={side}
xcysn3 tyn bysn cap_cmim w={side} l={side}
xcysn4 tyn bysn cap_cmim w={side} l={side}
xcxp1 vg2p vinp cap_cmim w={side} l={side}
xcxp2 vg2p vinp cap_cmim w={side} l={side}
xcxp3 vg2p vinp cap_cmim w={side} l={side}
xcxp4 vg2p vinp cap_cmim w={side} l={side}
xcxn1 vg2n vinn cap_cmim w={side} l={side}
xcxn2 vg2n vinn cap_cmim w={side} l={side}
xcxn3 vg2n vinn cap_cmim w={side} l={side}
xcxn4 vg2n vinn cap_cmim w={side} l={side}
xcydp1 vg2p y1p cap_cmim w={side} l={side}
xcydp2 vg2p y1p cap_cmim w={side} l={side}
xcydp3 vg2p y1p cap_cmim w={side} l={side}
xcydp4 vg2p y1p cap_cmim w={side} l={side}
xcydp5 vg2p y1p cap_cmim w={side} l={side}
xcydp6 vg2p y1p cap_cmim w={side} l={side}
xcydp7 vg2p y1p cap_cmim w={side} l={side}
xcydp8 vg2p y1p cap_cmim w={side} l={side}
xcydn1 vg2n y1n cap_cmim w={side} l={side}
xcydn2 vg2n y1n cap_cmim w={side} l={side}
xcydn3 vg2n y1n cap_cmim w={side} l={side}
xcydn4 vg2n y1n cap_cmim w={side} l={side}
xcydn5 vg2n y1n cap_cmim w={side} l={side}
xcydn6 vg2n y1n cap_cmim w={side} l={side}
xcydn7 vg2n y1n cap_cmim w={side} l={side}
xcydn8 vg2n y1n cap_cmim w={side} l={side}
xcip vg2p y2p cap_cmim w={side} l={side}
xcin vg2n y2n cap_cmim w={side} l={side}
xrsp vg2p y2p avss avdd avdd avss tgate
xrsn vg2n y2n avss avdd avdd avss tgate
xwvp vg2p avss cparasitic c=30f
xwvn vg2n avss cparasitic c=30f
xwyp y1p avss cparasitic c=80f
xwyn y1n avss cparasitic c=80f
xwop y2p avss cparasitic c=60f
xwon y2n avss cparasitic c=60f

* DC paths for the nodes that only capacitors hold
rbyp bysp y1p 1g
rbyn bysn y1n 1g
rtyp typ vmid 1g
rtyn tyn vmid 1g

* DC feedback around the integrator, open at every frequency of interest
lfp y2p vg2p 1e12
lfn y2n vg2n 1e12
.ends stage2

* supplies, y1 as OTA1 holds it, sense lines at the rail through Rin
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
vhi hi 0 {vdd}
vy1 y1s 0 1.2
ry1p y1s y1p 100
ry1n y1s y1n 100
vin vins 0 {vcore}
rinp vins vinp 5k
rinn vins vinn 5k
ib2 ibias2 0 10u
ib1 ibias1 0 10u

* phase 2 copy: OTA outputs oap, oan; the loop breaks between them and y2n, y2p
xnet2 vg2p2 vg2n2 y2p2 y2n2 vinp vinn y1p y1n vmid2 0 hi hi 0 avdd 0 stage2
xph2 vg2p2 vg2n2 oap2 oan2 vmid2 ibias2 0 hi hi 0 0 hi avdo2 0 ota2
vdo2 avdd avdo2 0
xq2 y2p2 y2n2 0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qba1 qba2 qba3 qba4 qba5 qba6 qba7 qba8 vmid2 avdd 0 quantizer
xdmid2 vmid2 0 cap_cmim w=81.6u l=81.6u
vzp2 y2p2 oan2 dc 0 ac 0
vzn2 y2n2 oap2 dc 0 ac 0
izp2 0 y2p2 dc 0 ac 0
izn2 0 y2n2 dc 0 ac 0

* phase 1 copy
xnet1 vg2p1 vg2n1 y2p1 y2n1 vinp vinn y1p y1n vmid1 hi 0 0 hi avdd 0 stage2
xph1 vg2p1 vg2n1 oap1 oan1 vmid1 ibias1 hi 0 0 hi 0 hi avdo1 0 ota2
vdo1 avdd avdo1 0
xq1 y2p1 y2n1 0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qbb1 qbb2 qbb3 qbb4 qbb5 qbb6 qbb7 qbb8 vmid1 avdd 0 quantizer
xdmid1 vmid1 0 cap_cmim w=81.6u l=81.6u
vzp1 y2p1 oan1 dc 0 ac 0
vzn1 y2n1 oap1 dc 0 ac 0
izp1 0 y2p1 dc 0 ac 0
izn1 0 y2n1 dc 0 ac 0

* The switched-capacitor CMFB holds its state in charge, so no DC solution exists for it.
* A bench loop through a huge inductor sets cmfb where the output common mode equals vcm.
bcm2 cms2 0 v = v(xph2.vbc) + 10*((v(oap2)+v(oan2))/2 - v(vmid2))
lcm2 cms2 xph2.cmfb 1e12
bcm1 cms1 0 v = v(xph1.vbc) + 10*((v(oap1)+v(oan1))/2 - v(vmid1))
lcm1 cms1 xph1.cmfb 1e12

* CMFB injection across the cell's resistor, and a replica of it to read its value
icv2 xph2.cmfb xph2.cmg dc 0 ac 0
ici2 0 xph2.cmg dc 0 ac 0
icv1 xph1.cmfb xph1.cmg dc 0 ac 0
ici1 0 xph1.cmg dc 0 ac 0
xrrep rrep 0 0 rppd w=1u l=3.6u
irep 0 rrep dc 0 ac 1

.control
set num_threads=1
op

* OTA supply current without the 10 uA that the bias sinks through its ibias diode
let idd = 1e6 * (max(i(vdo1), i(vdo2)) - 10u)
set ota2_ua = "$&idd"

* voltage injection, differential at the outputs and at the CMFB resistor
alter vzp2 acmag=0.5
alter vzn2 acmag=-0.5
alter vzp1 acmag=0.5
alter vzn1 acmag=-0.5
alter icv2 acmag=1
alter icv1 acmag=1
ac dec 40 1k 2g
alter vzp2 acmag=0
alter vzn2 acmag=0
alter vzp1 acmag=0
alter vzn1 acmag=0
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
let tv2 = -(ac1.v(oan2) - ac1.v(oap2))/(ac1.v(y2p2) - ac1.v(y2n2))
let ir2 = -(ac2.i(vzp2) - ac2.i(vzn2))
let ti2 = -ir2/(ir2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(oan1) - ac1.v(oap1))/(ac1.v(y2p1) - ac1.v(y2n1))
let ir1 = -(ac2.i(vzp1) - ac2.i(vzn1))
let ti1 = -ir1/(ir1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tvc2 = -(ac1.v(xph2.cmg) - rcm)/ac1.v(xph2.cmg)
let irc2 = (ac2.v(xph2.cmfb) - ac2.v(xph2.cmg))/rcm
let tic2 = -irc2/(irc2 + 1)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tvc1 = -(ac1.v(xph1.cmg) - rcm)/ac1.v(xph1.cmg)
let irc1 = (ac2.v(xph1.cmfb) - ac2.v(xph1.cmg))/rcm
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

* open-loop gain from the OTA's own input and output at 1 kHz, far below its first pole
let a2 = (ac1.v(oap2) - ac1.v(oan2))/(ac1.v(vg2p2) - ac1.v(vg2n2))
let a1 = (ac1.v(oap1) - ac1.v(oan1))/(ac1.v(vg2p1) - ac1.v(vg2n1))
let dc_gain_db = min(db(a1[0]), db(a2[0]))
let ota2_ua = $ota2_ua
print pm_deg cm_pm_deg pm1_deg pm2_deg ugf1_hz ugf2_hz dc_gain_db ota2_ua
.endc
.end

* Model parameters: OTA1's input noise and OTA2's DC gain, open loop with DC-only feedback, on the bias cell

* supply; both OTAs in a static phase 2 with reset released
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
vhi hi 0 {vdd}
xbias vcmi ib1 ib2 avdd 0 bias
xdcm vcmi 0 cap_cmim w=81.6u l=81.6u
.nodeset v(xbias.nb)=1.0 v(xbias.pb)={vdd-1.3} v(vcmi)={4*vdd/11} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3}
* the open-loop outputs start at their common-mode targets, or the operating point fails at some seeds
.nodeset v(o1p)={4*vdd/11} v(o1n)={4*vdd/11} v(o2p)={vdd/2} v(o2n)={vdd/2}

* OTA1 as in the noise1 bench, differential input source, DC from the outputs through huge inductors
vd1 vd1 0 dc 0 ac 1
l1p o1n i1p 1e12
l1n o1p i1n 1e12
c1p i1p 0 1
c1n i1n 0 1
e1p g1p i1p vd1 0 0.5
e1n i1n g1n vd1 0 0.5
xota1 g1p g1n o1p o1n vcmi ib1 0 hi hi 0 0 hi avdd 0 ota1
x1lp o1p 0 cap_cmim w=57.7u l=57.7u
x1ln o1n 0 cap_cmim w=57.7u l=57.7u
b1cm c1s 0 v = v(xota1.vbc) + 10*((v(o1p) + v(o1n))/2 - v(vcmi))
l1cm c1s xota1.cmfb 1e12

* OTA2 the same way, its common mode at the ladder centre
xlad t7p t5p t3p t1p vmid t1n t3n t5n t7n avdd 0 ladder
xdmid vmid 0 cap_cmim w=81.6u l=81.6u
vd2 vd2 0 dc 0 ac 0
l2p o2n i2p 1e12
l2n o2p i2n 1e12
c2p i2p 0 1
c2n i2n 0 1
e2p g2p i2p vd2 0 0.5
e2n i2n g2n vd2 0 0.5
xota2 g2p g2n o2p o2n vmid ib2 0 hi hi 0 0 hi avdd 0 ota2
b2cm c2s 0 v = v(xota2.vbc) + 10*((v(o2p) + v(o2n))/2 - v(vmid))
l2cm c2s xota2.cmfb 1e12

.control
set wr_singlescale
set wr_vecnames
op
noise v(o1p,o1n) vd1 dec 10 8 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
alter vd1 acmag=0
alter vd2 acmag=1
ac lin 1 10 10
let gain2_db = db(mag(v(o2p) - v(o2n)))
print gain2_db
rusage all
.endc

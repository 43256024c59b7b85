* Model parameters: OTA1's PSRR and DC gain inside the first integrator, fed by the bias cell
* As the psrr1 bench, with the first integrator ahead of the bias cell as in every model deck.

* AVDD carries the AC of the second run into the bias cell, int1 and the high switch levels
vdd avdd0 0 dc {vdd} ac 0
rdd avdd0 avdd 1

* static phase 2, reset released, DAC code 4 of 8; the high levels are AVDD itself
xint1 vip vin vrefp vrefn vcmi y1p y1n o1p o1n
+ avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd
+ 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0
+ 0 avdd avdd 0 0 avdd avdd 0 0 avdd ib1 avdd 0 int1

* bias, with VCMI decoupled as in the modulator, and OTA2 in reset as the load of ib2
xbias vcmi ib1 ib2 avdd 0 bias
xdcm vcmi 0 cap_cmim w=81.6u l=81.6u
xota2 vcmi vcmi o2p o2n vcmi ib2 0 avdd 0 avdd 0 avdd avdd 0 ota2
.nodeset v(xbias.nb)=1.0 v(xbias.pb)={vdd-1.3}

* references through 100 ohm, sense lines on the rail through Rin
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100
vsen sens 0 {vcore}
xrip sens vip 0 rppd w=1u l=19u b=0
xrin sens vin 0 rppd w=1u l=19u b=0

* loop opened between the OTA outputs and y1 for the gain run; DC-only paths as in psrr1
vinjp y1p o1p dc 0 ac 0
vinjn y1n o1n dc 0 ac 0
lfp y1p xint1.vgp 1e12
lfn y1n xint1.vgn 1e12
rbsp xint1.bsp vcmi 1g
rbsn xint1.bsn vcmi 1g
bcm cms 0 v = v(xint1.xota.vbc) + 10*((v(o1p) + v(o1n))/2 - v(vcmi))
lcm cms xint1.xota.cmfb 1e12
.nodeset v(o1p)={4*vdd/11} v(o1n)={4*vdd/11} v(y1p)={4*vdd/11} v(y1n)={4*vdd/11}
.nodeset v(vcmi)={4*vdd/11} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3}

.control
* gain from the opening, then AVDD alone with the loop closed
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac lin 1 1k 1k
alter vinjp acmag=0
alter vinjn acmag=0
alter vdd acmag=1
ac lin 1 1k 1k

* OTA1's outn is y1p, so its differential output is o1n - o1p against vgp - vgn
let a = (ac1.v(o1n) - ac1.v(o1p))/(ac1.v(xint1.vgp) - ac1.v(xint1.vgn))
let as = (ac2.v(o1n) - ac2.v(o1p)) - a*(ac2.v(xint1.vgp) - ac2.v(xint1.vgn))
let psrr_db = db(mag(a)/mag(as))
let gain1_db = db(mag(a))
print psrr_db gain1_db
rusage all
.endc

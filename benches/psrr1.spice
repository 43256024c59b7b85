* OTA1 differential PSRR at 1 kHz inside the whole first integrator, fed by the bias cell
.include $ROOT/netlist/int1.spice

* AVDD carries the AC of the second run into the bias cell, int1 and the high switch levels
vdd avdd0 0 dc {vdd} ac 0
rdd avdd0 avdd 1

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

* static phase 2, reset released, DAC code 4 of 8; the high levels are AVDD itself
xint1 vip vin vrefp vrefn vcmi y1p y1n o1p o1n
+ avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd
+ 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0 0 avdd avdd 0
+ 0 avdd avdd 0 0 avdd avdd 0 0 avdd ib1 avdd 0 int1

* The loop opens between the OTA outputs and y1 for the gain run, through zero-volt sources
* that the first run drives. Both integrator plates reach DC only through huge inductors from
* y1 to the virtual grounds, and the sampling plates through 1 Gohm to VCMI.
vinjp y1p o1p dc 0 ac 0
vinjn y1n o1n dc 0 ac 0
lfp y1p xint1.vgp 1e12
lfn y1n xint1.vgn 1e12
rbsp xint1.bsp vcmi 1g
rbsn xint1.bsn vcmi 1g

* The SC CMFB holds its state in charge and has no DC solution of its own; this DC-only
* loop puts the cmfb node where the output common mode equals vcm.
bcm cms 0 v = v(xint1.xota.vbc) + 10*((v(o1p) + v(o1n))/2 - v(vcmi))
lcm cms xint1.xota.cmfb 1e12

* start at the operating levels; some mismatch draws do not converge from zero
.nodeset v(o1p)={4*vdd/11} v(o1n)={4*vdd/11} v(y1p)={4*vdd/11} v(y1n)={4*vdd/11}
.nodeset v(vcmi)={4*vdd/11} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3}

.control
set num_threads=1
op
let off = 1000*(v(o1p) - v(o1n))
set offset_mv = "$&off"

* gain: the outputs against the inputs, driven round the loop from the opening
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac lin 1 1k 1k
alter vinjp acmag=0
alter vinjn acmag=0

* supply: AVDD alone, loop closed
alter vdd acmag=1
ac lin 1 1k 1k

* OTA1's outn is y1p, so its differential output is o1n - o1p against vgp - vgn
let a = (ac1.v(o1n) - ac1.v(o1p))/(ac1.v(xint1.vgp) - ac1.v(xint1.vgn))
let as = (ac2.v(o1n) - ac2.v(o1p)) - a*(ac2.v(xint1.vgp) - ac2.v(xint1.vgn))
let psrr_db = db(mag(a)/mag(as))
let gain_db = db(mag(a))
let offset_mv = $offset_mv
print psrr_db gain_db offset_mv
.endc
.end

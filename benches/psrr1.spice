* OTA1 differential PSRR at 1 kHz, open loop with DC-only feedback, fed by the bias cell

* AVDD carries the AC of the second run into the bias cell and OTA1 alike
vdd avdd0 0 dc {vdd} ac 0
rdd avdd0 avdd 1

* bias, with VCMI decoupled as in the modulator
xbias vcmi ib1 ib2 avdd 0 bias
xdcm vcmi 0 cap_cmim w=81.6u l=81.6u
xwvcm vcmi 0 cparasitic c=100f
.nodeset v(xbias.nb)=1.0 v(xbias.pb)={vdd-1.3}

* static phase 2, reset released
vhi hi 0 {vdd}

* OTA1 input: DC from the outputs through huge inductors, AC from a floating source
lfp outn ip 1e12
lfn outp in 1e12
cip ip 0 1
cin in 0 1
vinp inp ip dc 0 ac 0
vinn inn in dc 0 ac 0

xdut inp inn outp outn vcmi ib1 0 hi hi 0 0 hi avdd 0 ota1

* load near the phase 2 one, 5 pF a side
xclp outp 0 cap_cmim w=57.7u l=57.7u
xcln outn 0 cap_cmim w=57.7u l=57.7u

* OTA2's ibias input on ib2: its diode and the mirror gates it drives
xd2 ib2 ib2 avdd avdd sg13_hv_pmos w=8u l=4u ng=1
xb2 0 ib2 avdd avdd sg13_hv_pmos w=0.75u l=4u ng=1
xt2 0 ib2 avdd avdd sg13_hv_pmos w=16u l=4u ng=2

* The SC CMFB holds its state in charge and has no DC solution of its own; this DC-only
* loop puts the cmfb node where the output common mode equals vcm.
bcm cms 0 v = v(xdut.vbc) + 10*((v(outp) + v(outn))/2 - v(vcmi))
lcm cms xdut.cmfb 1e12

* start at the operating levels; some mismatch draws do not converge from zero
.nodeset v(outp)={4*vdd/11} v(outn)={4*vdd/11} v(ip)={4*vdd/11} v(in)={4*vdd/11}
.nodeset v(vcmi)={4*vdd/11} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3} v(xdut.tail)={4*vdd/11+0.6}
.nodeset v(xdut.cmfb)={vdd-1} v(xdut.cmg)={vdd-1} v(cms)={vdd-1}

.control
set num_threads=1
op
let off = 1000*(v(outp) - v(outn))
set offset_mv = "$&off"

alter vinp acmag=0.5
alter vinn acmag=-0.5
ac lin 1 1k 1k
alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac lin 1 1k 1k

let adm = mag(ac1.v(outp) - ac1.v(outn))
let aps = mag(ac2.v(outp) - ac2.v(outn))
let psrr_db = db(adm/aps)
let gain_db = db(adm)
let offset_mv = $offset_mv
print psrr_db gain_db offset_mv
.endc
.end

* OTA1 input-referred noise from 8 Hz to 2 kHz, open loop with DC-only feedback, on the bias cell

* supply; OTA1's current and VCMI from the bias cell as in the modulator, VCMI decoupled as on
* die, and OTA2's input diode, the load of ib2, as its own cell in reset
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
xbias vcm ibias ib2 avdd 0 bias
xccm vcm 0 cap_cmim w=81.6u l=81.6u
xota2 vcm vcm o2p o2n vcm ib2 0 avdd 0 avdd 0 avdd avdd 0 ota2
.nodeset v(xbias.nb)=1.0 v(xbias.pb)={vdd-1.3} v(vcm)={4*vdd/11} v(ibias)={vdd-1.3}

* static phase 2, reset released; the CMFB switches that are on carry no differential signal
vhi hi 0 {vdd}

* differential input source; DC from the outputs through huge inductors
vd vd 0 dc 0 ac 1
lfp outn ip 1e12
lfn outp in 1e12
cip ip 0 1
cin in 0 1
edp inp ip vd 0 0.5
edn in inn vd 0 0.5

* OTA1 on its own supply line, so that its current is read apart from the bias cell's and OTA2's
vota avdd aota 0
xdut inp inn outp outn vcm ibias 0 hi hi 0 0 hi aota 0 ota1

xclp outp 0 cap_cmim w=57.7u l=57.7u
xcln outn 0 cap_cmim w=57.7u l=57.7u

* AC shorts of the outputs for gm, open (1e12) except in the gm run; the 1 F keeps them out of DC
rsp outp shp 1e12
rsn outn shn 1e12
vsp shp shpc dc 0
vsn shn shnc dc 0
csp shpc 0 1
csn shnc 0 1

* The switched-capacitor CMFB has no DC solution; this bench loop sets its node.
bcm cms 0 v = v(xdut.vbc) + 10*((v(outp)+v(outn))/2 - v(vcm))
lcm cms xdut.cmfb 1e12

.control
set num_threads=1
op
noise v(outp,outn) vd dec 40 8 2k

* gm: differential short-circuit output current per volt of differential input
alter rsp 1m
alter rsn 1m
ac lin 1 100k 100k

let vn_uv = 1e6*noise2.inoise_total
let gm_ms = 1e3*mag(i(vsp) - i(vsn))
let iota_ua = 1e6*op1.vota#branch
print vn_uv gm_ms iota_ua
.endc
.end

* OTA1 input-referred noise from 8 Hz to 2 kHz, open loop with DC-only feedback

* supplies, bias and common mode
vdd avdd0 0 {vdd}
rdd avdd0 avdd 1
ib ibias 0 10u
vcm0 vcm0 0 1.2
rcm vcm0 vcm 10k
xccm vcm 0 cap_cmim w=81.65u l=81.65u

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

xdut inp inn outp outn vcm ibias 0 hi hi 0 0 hi avdd 0 ota1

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
let iota_ua = -1e6*op1.vdd#branch
print vn_uv gm_ms iota_ua
.endc
.end

* OTA1 differential PSRR at 1 kHz, open loop with DC-only feedback

* supplies, bias and common mode
vdd avdd0 0 dc {vdd} ac 0
rdd avdd0 avdd 1
ib ibias 0 10u
vcm0 vcm0 0 1.2
rcm vcm0 vcm 10k
xccm vcm 0 cap_cmim w=81.65u l=81.65u

* static phase 2, reset released
vhi hi 0 {vdd}

* input: DC from the outputs through huge inductors, AC from a floating source
lfp outn ip 1e12
lfn outp in 1e12
cip ip 0 1
cin in 0 1
vinp inp ip dc 0 ac 0
vinn inn in dc 0 ac 0

xdut inp inn outp outn vcm ibias 0 hi hi 0 0 hi avdd 0 ota1

* load near the phase 2 one, 5 pF a side
xclp outp 0 cap_cmim w=57.7u l=57.7u
xcln outn 0 cap_cmim w=57.7u l=57.7u

* The switched-capacitor CMFB has no DC solution; this bench loop sets its node.
bcm cms 0 v = v(xdut.vbc) + 10*((v(outp)+v(outn))/2 - v(vcm))
lcm cms xdut.cmfb 1e12

.control
set num_threads=1
op
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac lin 1 1k 1k
alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac lin 1 1k 1k
let adm = mag(ac1.v(outp) - ac1.v(outn))
let aps = mag(ac2.v(outp) - ac2.v(outn)) + 1e-15
let psrr_db = db(adm/aps)
let gain_db = db(adm)

let offset_mv = 1000*(op1.v(outp) - op1.v(outn))
print psrr_db gain_db offset_mv
.endc
.end

* Bias start-up after AVDD ramps of 1 us and 1 ms and after brown-outs to 1.0 V and 0.3 V

* AVDD from bo*vdd, ramp to vdd in tr, then a dip to vlow at tdip lasting tlow
.param bo=0 tr=1u tdip=1 tlow=10u vlow=1.0
vsup sup 0 pwl(0 {bo*vdd} 1u {bo*vdd} {1u+tr} {vdd} {tdip} {vdd} {tdip+1u} {vlow} {tdip+1u+tlow} {vlow} {tdip+2u+tlow} {vdd})
rsup sup avdd 1
* the modulator's AVDD decoupling, 1.4 nF, which the supply ramp charges through the 1 ohm
xdavdd1 avdd 0 cap_cmim w=258u l=258u
xdavdd2 avdd 0 cap_cmim w=258u l=258u
xdavdd3 avdd 0 cap_cmim w=258u l=258u
xdavdd4 avdd 0 cap_cmim w=258u l=258u
xdavdd5 avdd 0 cap_cmim w=258u l=258u
xdavdd6 avdd 0 cap_cmim w=258u l=258u
xdavdd7 avdd 0 cap_cmim w=258u l=258u
xdavdd8 avdd 0 cap_cmim w=258u l=258u
xdavdd9 avdd 0 cap_cmim w=258u l=258u
xdavdd10 avdd 0 cap_cmim w=258u l=258u
xdavdd11 avdd 0 cap_cmim w=258u l=258u
xdavdd12 avdd 0 cap_cmim w=258u l=258u
xdavdd13 avdd 0 cap_cmim w=258u l=258u
xdavdd14 avdd 0 cap_cmim w=258u l=258u
vfull full 0 {vdd}

* the bias cell in reset, as while RST is held at power-up
xdut vcmi ib1 ib2 avdd 0 bias

* both OTAs as the bias loads, held in reset with their inputs on vcmi
vsense1 ld1 ib1 0
vsense2 ld2 ib2 0
xota1 vcmi vcmi o1p o1n vcmi ld1 0 avdd 0 avdd avdd 0 avdd 0 ota1
xota2 vcmi vcmi o2p o2n vcmi ld2 0 avdd 0 avdd avdd 0 avdd 0 ota2

* vcmi decoupling, 10 pF
xcm vcmi 0 cap_cmim w=81.65u l=81.65u

* running state, for the reference and the start of the brown-out runs
.nodeset v(xdut.nb)=1.0 v(xdut.pb)={vdd-1.3}

* reltol 1e-4 here: at the sign-off's 1e-3 the step collapses on the 1 ms ramp with AVDD near
* 0.9 V while the bias core comes up (failures, note 66); a dot option, which reset keeps
.option reltol=1e-4

.control
option noinit
alterparam bo=1
alterparam tdip=20u
reset
op
let iref1 = i(vsense1)
let iref2 = i(vsense2)
set iref1 = "$&iref1"
set iref2 = "$&iref2"

foreach run 1 2 3 4
  if $run = 1
    alterparam bo=0
    alterparam tdip=1
    alterparam tr=1u
    set tstop = 60u
    set tmax = 50n
  end
  if $run = 2
    alterparam tr=1m
    set tstop = 1060u
    set tmax = 1u
  end
  if $run = 3
    alterparam bo=1
    alterparam tr=1u
    alterparam tdip=20u
    alterparam vlow=1.0
    set tstop = 80u
    set tmax = 50n
  end
  if $run = 4
    alterparam vlow=0.3
  end
  reset
  tran $tmax $tstop 0 $tmax

  * from the last rise of AVDD through 0.9 vdd to the first sample that stays within 10 %
  let last = length(time) - 1
  let t0 = vecmax((v(avdd) lt 0.9 * v(full)[0]) * time)
  let out1 = abs(i(vsense1) - $iref1) gt 0.1 * abs($iref1)
  let out2 = abs(i(vsense2) - $iref2) gt 0.1 * abs($iref2)
  let tout = vecmax(((out1 + out2) gt 0) * time)
  let tin = vecmin(time + (time le tout))

  * Round up to 0.1 us so that a few ns past t0 do not read as a unit error.
  let t_on_us = 0
  if tin gt t0
    let t_on_us = ceil(1e7 * (tin - t0)) / 10
  end

  * still outside at the end: the run length, which fails
  if tout ge time[last]
    let t_on_us = 1e6 * time[last]
  end
  print t_on_us
end
.endc
.end

* Quantizer thresholds with the second integrator driving y2, kickback included
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

.param period=976.5625n
.param s={vdd/3.3}
.csparam s={vdd/3.3}
.csparam period=976.5625n
.csparam steps=4
.csparam span=8m

* supplies and bias current
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
* the modulator's AVDD decoupling, on the rail that these blocks share in the IP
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
vdvdd dvdd 0 {vcore}
vfull full 0 {vdd}
ibias ibias 0 10u

* clocks through the clock generator, RST released at the rise of clock 1
vclk clks 0 pulse(0 {vcore} 0 1n 1n {period/2 - 1n} {period})
rclk clks clk 50
vrst rsts 0 pwl(0 {vcore} {0.75*period} {vcore} {0.75*period + 1n} 0)
rrst rsts rst 50
xclk clk rst ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rsta rstab dacen dvdd avdd 0 clkgen

* y1 held at 1.2 V as OTA1 would hold it, no differential
vy1p y1ps 0 1.2
vy1n y1ns 0 1.2
ry1p y1ps y1p 100
ry1n y1ns y1n 100

* y2 is set through Cx2 from the sense lines, y2n - y2p = 4 (vinp - vinn) at once, counted
* from the level at the release of RST. Clock 1 decides at code 0, then clocks 2 to 17 each
* decide once on one comparator, at a level set 50 ns after the decision before it.
.param c0={-62.5m*s}
.param c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0
.param c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0 c16=0
vdiff diff 0 pwl(0 0 {period + 50n} 0 {period + 51n} {c0}
+ {1.5*period + 50n} {c0} {1.5*period + 51n} {c1} {2.5*period + 50n} {c1} {2.5*period + 51n} {c2}
+ {3.5*period + 50n} {c2} {3.5*period + 51n} {c3} {4.5*period + 50n} {c3} {4.5*period + 51n} {c4}
+ {5.5*period + 50n} {c4} {5.5*period + 51n} {c5} {6.5*period + 50n} {c5} {6.5*period + 51n} {c6}
+ {7.5*period + 50n} {c6} {7.5*period + 51n} {c7} {8.5*period + 50n} {c7} {8.5*period + 51n} {c8}
+ {9.5*period + 50n} {c8} {9.5*period + 51n} {c9} {10.5*period + 50n} {c9} {10.5*period + 51n} {c10}
+ {11.5*period + 50n} {c10} {11.5*period + 51n} {c11} {12.5*period + 50n} {c11} {12.5*period + 51n} {c12}
+ {13.5*period + 50n} {c12} {13.5*period + 51n} {c13} {14.5*period + 50n} {c13} {14.5*period + 51n} {c14}
+ {15.5*period + 50n} {c14} {15.5*period + 51n} {c15} {16.5*period + 50n} {c15} {16.5*period + 51n} {c16})
binp vinps 0 v = {vcore} + v(diff)/2
binn vinns 0 v = {vcore} - v(diff)/2
rinp vinps vinp 5k
rinn vinns vinn 5k

xint2 vinp vinn y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rsta rstab ibias avdd 0 int2
xquant y2p y2n cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

.save v(full) v(cmp) v(y2p) v(y2n) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.tran 1n {17.6*period} 0 10n

.control
* Comparator under test in clocks 2 to 17. The first eight go upward one LSB at a time, so
* each decision follows a code one below. The last eight alternate between the ends, so each
* follows a code at the far end of the range.
compose comp values 1 2 3 4 5 6 7 8 1 8 2 7 3 6 4 5
let ntest = length(comp)
let ideal = s*(0.05*vector(8) - 0.175)
let lo = vector(ntest)*0
let hi = vector(ntest)*0
let off = vector(ntest)*0
let cmd = vector(ntest)*0
let seen0 = vector(ntest)*0
let seen1 = vector(ntest)*0
let tdec = vector(ntest)*0
let timed = vector(ntest)*0
let j = 0
while j < ntest
  let ci = comp[j] - 1
  let lo[j] = ideal[ci] - span
  let hi[j] = ideal[ci] + span
  let j = j + 1
end

* Bisection on y2 as measured 3 ns before each decision, then one more run 1 mV either
* side of each threshold, on the side that flips the latch, which times the decision.
* Each level is aimed with the offset of y2 against 4 (vinp - vinn) seen at the same clock
* in the run before. A threshold that never saw both decisions lies outside the span and
* reads as the span.
let step = 0
while step <= steps
  let j = 0
  while j < ntest
    let level = (lo[j] + hi[j])/2
    if step = steps
      let level = level + 1m
      if j > 7
        if comp[j] < 5
          let level = level - 2m
        end
      end
    end
    let cmd[j] = (level - off[j])/4
    let cj = cmd[j]
    let jn = j + 1
    alterparam c$&jn = $&cj
    let j = j + 1
  end
  reset
  run
  let half = v(full)[0]/2
  let y2 = v(y2n) - v(y2p)
  let j = 0
  while j < ntest
    let ci = comp[j]
    let tc = (j + 2.5)*period
    let tpre = tc - 3n
    let tpost = tc + 30n
    let tfrom = tc - 10n
    meas tran ym find y2 at=$&tpre
    meas tran qbefore find v(q$&ci) at=$&tpre
    meas tran qm find v(q$&ci) at=$&tpost
    let off[j] = ym - 4*cmd[j]
    if qm > half
      let seen1[j] = 1
      if ym < hi[j]
        let hi[j] = ym
      end
    else
      let seen0[j] = 1
      if ym > lo[j]
        let lo[j] = ym
      end
    end
    if step = steps
      if (qm - half)*(qbefore - half) < 0
        meas tran tcmp when v(cmp)=half rise=1 from=$&tfrom
        meas tran tq when v(q$&ci)=half cross=1 from=$&tfrom
        let tdec[j] = 1e9*(tq - tcmp)
        let timed[j] = 1
      end
    end
    let j = j + 1
  end
  destroy all
  let step = step + 1
end

* threshold error against the ladder's nominal, scaled with AVDD
let thr = (lo + hi)/2
let err = vector(ntest)*0
let j = 0
while j < ntest
  let ci = comp[j] - 1
  let err[j] = 1000*abs(thr[j] - ideal[ci])
  if seen0[j]*seen1[j] < 1
    let err[j] = 1000*span
  end
  let j = j + 1
end
let thr_mv = 1000*thr
let width_mv = 1000*(hi - lo)
print comp thr_mv width_mv err tdec
let err_mv = vecmax(err)
print err_mv
let t_decide_ns = vecmax(tdec)
let decisions_timed = ntest*mean(timed)
print t_decide_ns decisions_timed
rusage all
.endc
.end

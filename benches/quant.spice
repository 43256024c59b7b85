* Quantizer: decision time, threshold check, ladder current and DAC driver timing
.include $ROOT/netlist/quantizer.spice

.param period=976.5625n
.param s={vdd/3.3}

* supplies; the quantizer's share of AVDD through vmeas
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
vmeas avdd avddq 0
vdvdd dvdd 0 {vcore}
vfull full 0 {vdd}

* clocks from the DVDD domain through the clock generator, RST released at the rise of clock 1,
* so that every latch has decided once, on the low y2 of clock 1, before the timed decisions
vclk clks 0 pulse(0 {vcore} 0 1n 1n {period/2 - 1n} {period})
rclk clks clk 50
vrst rsts 0 pwl(0 {vcore} {0.75*period} {vcore} {0.75*period + 1n} 0)
rrst rsts rst 50
xclk clk rst ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rsta rstab dacen dvdd avdd 0 clkgen

* y2 about the ladder centre through 1 kohm, a new level each clock, decided at the fall of
* PH1 half a period into the clock. Clocks 3 to 6 step a whole LSB (50 mV) either side of the
* +175 mV and -25 mV thresholds (comparators 8 and 4) for the decision time, clocks 7 to 10
* sit a tenth of an LSB (5 mV) either side of them, and clocks 11 to 13 half an LSB away from
* the +75 mV, 0 and +125 mV ones. The thresh bench times decisions 1 mV from each measured
* threshold with the second integrator driving y2.
.param d2={s*(-250m)} d3={s*175m + 50m} d4={s*175m - 50m} d5={s*(-25m) - 50m} d6={s*(-25m) + 50m}
.param d7={s*175m - 5m} d8={s*175m + 5m} d9={s*(-25m) - 5m} d10={s*(-25m) + 5m}
.param d11={s*100m} d12={s*0} d13={s*150m}
vdiff diff 0 pwl(0 {d2}
+ {2.1*period} {d2} {2.1*period + 1n} {d3} {3.1*period} {d3} {3.1*period + 1n} {d4}
+ {4.1*period} {d4} {4.1*period + 1n} {d5} {5.1*period} {d5} {5.1*period + 1n} {d6}
+ {6.1*period} {d6} {6.1*period + 1n} {d7} {7.1*period} {d7} {7.1*period + 1n} {d8}
+ {8.1*period} {d8} {8.1*period + 1n} {d9} {9.1*period} {d9} {9.1*period + 1n} {d10}
+ {10.1*period} {d10} {10.1*period + 1n} {d11} {11.1*period} {d11} {11.1*period + 1n} {d12}
+ {12.1*period} {d12} {12.1*period + 1n} {d13})

* y2 is y2n - y2p, as in the polarity table
by2p y2ps 0 v = {vdd/2} - v(diff)/2
by2n y2ns 0 v = {vdd/2} + v(diff)/2
ry2p y2ps y2p 1k
ry2n y2ns y2n 1k

xquant y2p y2n cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avddq 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

* the DAC driver of comparator 8, loaded by its four tgates
xl1 r1 r1 hi8 hib8 avdd 0 tgate
xl2 r1 r1 lo8 lob8 avdd 0 tgate
xl3 r1 r1 hi8 hib8 avdd 0 tgate
xl4 r1 r1 lo8 lob8 avdd 0 tgate
vr1 r1 0 1.2

.save v(full) v(cmp) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(hi8) v(lo8) v(ph2d) i(vmeas) v(xquant.t7p) v(xquant.t7n) v(xquant.t1p) v(xquant.t1n)
.tran 1n {13.9*period} 0 5n

.control
run
let half = v(full)[0]/2

* decision time, cmp rise to latch output, an LSB of overdrive, both directions on two comparators
meas tran tc3 when v(cmp)=half rise=1 from=2.42u
meas tran tq3 when v(q8)=half rise=1 from=2.42u
meas tran tc4 when v(cmp)=half rise=1 from=3.40u
meas tran tq4 when v(q8)=half fall=1 from=3.40u
meas tran tc5 when v(cmp)=half rise=1 from=4.37u
meas tran tq5 when v(q4)=half fall=1 from=4.37u
meas tran tc6 when v(cmp)=half rise=1 from=5.35u
meas tran tq6 when v(q4)=half rise=1 from=5.35u
let t_decide_ns = 1e9*max(max(tq3 - tc3, tq4 - tc4), max(tq5 - tc5, tq6 - tc6))
print t_decide_ns

* bits late in each clock against the expected ones
meas tran b3 find v(q8) at=2.84u
meas tran b4 find v(q8) at=3.82u
meas tran b5 find v(q4) at=4.79u
meas tran b6 find v(q4) at=5.77u
meas tran b7 find v(q8) at=6.75u
meas tran b8 find v(q8) at=7.72u
meas tran b9 find v(q4) at=8.70u
meas tran b10 find v(q4) at=9.68u
meas tran b11a find v(q6) at=10.65u
meas tran b11b find v(q7) at=10.65u
meas tran b12a find v(q4) at=11.63u
meas tran b12b find v(q5) at=11.63u
meas tran b13a find v(q7) at=12.61u
meas tran b13b find v(q8) at=12.61u
let ones = (b3 gt half) + (b6 gt half) + (b8 gt half) + (b10 gt half) + (b11a gt half) + (b12a gt half) + (b13a gt half)
let zeros = (b4 lt half) + (b5 lt half) + (b7 lt half) + (b9 lt half) + (b11b lt half) + (b12b lt half) + (b13b lt half)
let wrong_bits = 14 - ones - zeros
print wrong_bits

* tap pairs 50 ns after a decision against 3 ns before it, clock 3 (code 8)
let t7 = v(xquant.t7p) - v(xquant.t7n)
let t1 = v(xquant.t1p) - v(xquant.t1n)
meas tran t7pre find t7 at=2.438u
meas tran t7post find t7 at=2.4935u
meas tran t1pre find t1 at=2.438u
meas tran t1post find t1 at=2.4935u
let tap_settle_mv = 1000*max(abs(t7post - t7pre), abs(t1post - t1pre))
print tap_settle_mv

* quantizer supply current over a clock: ladder, preamplifiers, comparators and latches
meas tran iq avg i(vmeas) from=5.0u to=5.9765625u
let quant_ua = 1e6*iq
print quant_ua

* DAC driver: ph2d rise to hi, never hi and lo together, both off in reset
meas tran tp2 when v(ph2d)=half rise=1 from=2.42u
meas tran thi when v(hi8)=half rise=1 from=2.42u
let drv_delay_ns = 1e9*(thi - tp2)
print drv_delay_ns
let both = (v(hi8) gt half) * (v(lo8) gt half)
meas tran ovl integ both from=10n to=13.57u
let overlap_ns = 1e9*ovl
print overlap_ns
meas tran rsthi max v(hi8) from=10n to=0.7u
meas tran rstlo max v(lo8) from=10n to=0.7u
let reset_on = (rsthi gt half) + (rstlo gt half)
print reset_on
.endc
.end

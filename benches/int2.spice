* Second integrator: response to a +10 mV step on y1
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

* RST is released on the rise of CLK at clock 4. y1 steps by +10 mV differential a quarter
* period into clock 6 (phase 1), so Cy2d acts at once and Cy2s dumps in each phase 2 after.
* y2 is read near the end of each phase 1, where the comparators take it. At the end of
* phase 2 it is not final, because the Cy2d plate at vg2 is open then and holds the charge
* that the comparator kickback put on vg2 as it opened; it returns in phase 1.
.param period=976.5625n

* supplies and bias current
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
vdvdd dvdd 0 {vcore}
ibias ibias 0 10u

* clocks through the clock generator, from the DVDD domain with 50 ohm and 1 ns edges
vclk clks 0 pulse(0 {vcore} 0 1n 1n {period/2 - 1n} {period})
rclk clks clk 50
vrst rsts 0 pwl(0 {vcore} {3.75*period} {vcore} {3.75*period + 1n} 0)
rrst rsts rst 50
xclk clk rst ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rsta rstab dacen dvdd avdd 0 clkgen

* y1 as OTA1 drives it, 1.2 V common mode, and the sense lines at the rail
vy1p y1ps 0 pwl(0 1.2 {6.25*period} 1.2 {6.25*period + 1n} 1.205)
vy1n y1ns 0 pwl(0 1.2 {6.25*period} 1.2 {6.25*period + 1n} 1.195)
ry1p y1ps y1p 100
ry1n y1ns y1n 100
vinp vinps 0 {vcore}
vinn vinns 0 {vcore}
rinp vinps vinp 5k
rinn vinns vinn 5k

xint2 vinp vinn y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rsta rstab ibias avdd 0 int2
xquant y2p y2n cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

.tran 1n {8.5*period} 0 2n

.control
run

* y2 before and after the step, and near the ends of the next two phases 1
let y2 = v(y2p) - v(y2n)
meas tran before find y2 at=6.0546875u
meas tran after find y2 at=6.298828125u
meas tran hold2 find y2 at=7.275390625u
meas tran hold3 find y2 at=8.251953125u
let direct_mv = 1000 * (after - before)
let step_mv = 1000 * (hold2 - after)
print direct_mv step_mv
let step_mv = 1000 * (hold3 - hold2)
print step_mv
.endc
.end

* First-integrator settling to 0.1 % for a 0.5 FS charge packet in phase 2
.include $ROOT/netlist/int1.spice
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice

* RST is released on the rise of CLK at 2T, and the first two clocks run with zero input.
* The 25 mV input steps in during phase 2 of clock 3, is sampled in phase 1 of clock 4 and is
* integrated in phase 2 of clock 4. The DAC code is 4 of 8, so the DAC adds no charge.
.param period=976.5625n
.param half={period/2}

* supplies and reference; the bias cell makes both OTA currents and VCMI, decoupled as on die
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100
xbias vcmi ib1 ib2 avdd 0 bias
xccm vcmi 0 cap_cmim w=81.65u l=81.65u
.nodeset v(vcmi)={4*vdd/11} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3}

* sense lines, 25 mV differential about 1.2 V, through Rin as in the modulator
vsp sps 0 pwl(0 1.2 {3.6*period} 1.2 {3.6*period + 10n} 1.2125)
vsn sns 0 pwl(0 1.2 {3.6*period} 1.2 {3.6*period + 10n} 1.1875)
xrip sps vip 0 rppd w=1u l=19u b=0
xrin sns vin 0 rppd w=1u l=19u b=0

* phases at the AVDD level through 50 ohm, 1 ns edges; PH1 starts high so the first
* operating point has the sampling switches closed
vph1 p1s 0 pulse({vdd} 0 {half - 5n} 1n 1n {half + 9n} {period})
vph1b p1bs 0 pulse(0 {vdd} {half - 5n} 1n 1n {half + 9n} {period})
vph1d p1ds 0 pulse({vdd} 0 {half - 2n} 1n 1n {half + 9n} {period})
vph1db p1dbs 0 pulse(0 {vdd} {half - 2n} 1n 1n {half + 9n} {period})
vph2 p2s 0 pulse(0 {vdd} {half + 8n} 1n 1n {half - 17n} {period})
vph2b p2bs 0 pulse({vdd} 0 {half + 8n} 1n 1n {half - 17n} {period})
vph2d p2ds 0 pulse(0 {vdd} {half + 11n} 1n 1n {half - 17n} {period})
vph2db p2dbs 0 pulse({vdd} 0 {half + 11n} 1n 1n {half - 17n} {period})
vcmp cmps 0 pulse(0 {vdd} {half - 5n} 1n 1n {half + 9n} {period})
vrst rsts 0 pwl(0 {vdd} {2*period} {vdd} {2*period + 1n} 0)
vrstb rstbs 0 pwl(0 0 {2*period} 0 {2*period + 1n} {vdd})
rph1 p1s ph1 50
rph1b p1bs ph1b 50
rph1d p1ds ph1d 50
rph1db p1dbs ph1db 50
rph2 p2s ph2 50
rph2b p2bs ph2b 50
rph2d p2ds ph2d 50
rph2db p2dbs ph2db 50
rcmp cmps cmp 50
rrst rsts rst 50
rrstb rstbs rstb 50

* DAC code 4 of 8 through the real drivers, enabled as the clock generator's DACEN does it:
* with PH2D from the start, so the units' bottom plates hold the references' levels
vdacen dacens 0 pulse(0 {vdd} {half + 11n} 1n 1n {half - 17n} {period})
rdacen dacens dacen 50
vhi hi 0 {vdd}
xdrv1 hi 0 dacen hi1 hib1 lo1 lob1 avdd 0 dacdrv
xdrv2 hi 0 dacen hi2 hib2 lo2 lob2 avdd 0 dacdrv
xdrv3 hi 0 dacen hi3 hib3 lo3 lob3 avdd 0 dacdrv
xdrv4 hi 0 dacen hi4 hib4 lo4 lob4 avdd 0 dacdrv
xdrv5 0 hi dacen hi5 hib5 lo5 lob5 avdd 0 dacdrv
xdrv6 0 hi dacen hi6 hib6 lo6 lob6 avdd 0 dacdrv
xdrv7 0 hi dacen hi7 hib7 lo7 lob7 avdd 0 dacdrv
xdrv8 0 hi dacen hi8 hib8 lo8 lob8 avdd 0 dacdrv

xint1 vip vin vrefp vrefn vcmi y1p y1n y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib1 avdd 0 int1
xint2 vip vin y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib2 avdd 0 int2
xquant y2p y2n cmp dacen c1 c2 c3 c4 c5 c6 c7 c8
+ qhi1 qhib1 qlo1 qlob1 qhi2 qhib2 qlo2 qlob2 qhi3 qhib3 qlo3 qlob3 qhi4 qhib4 qlo4 qlob4 qhi5 qhib5 qlo5 qlob5 qhi6 qhib6 qlo6 qlob6 qhi7 qhib7 qlo7 qlob7 qhi8 qhib8 qlo8 qlob8
+ vmid avdd 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

.save v(y1p) v(y1n) v(ph2) v(y2p) v(y2n) v(vcmi) i(vavdd)
.tran 0.1n {5*period} 0 0.5n

.control
run
let y1 = v(y1p) - v(y1n)

* PH2 of the measured phase, the step and its 0.1 % band
let vhalf = vecmax(v(ph2))/2
meas tran t_ph2 when v(ph2)=$&vhalf rise=5
meas tran y1_start find y1 at=4.396e-6
meas tran y1_final find y1 at=4.872e-6
let band = 1e-3*abs(y1_final - y1_start)
let error = abs(y1 - y1_final) - band
meas tran t_in when error=0 cross=last from=4.4025e-6 to=4.872e-6
let t_settle_ns = 1e9*(t_in - t_ph2)
let step_mv = 1e3*(y1_final - y1_start)

* AVDD current over the second clock of reset, and y1's common mode and VCMI at the release
meas tran iavdd avg i(vavdd) from=0.9765625e-6 to=1.953125e-6
let reset_ua = -1e6*iavdd
let y1cm = (v(y1p) + v(y1n))/2
meas tran y1cm_rst find y1cm at=1.943e-6
meas tran vcmi_rst find v(vcmi) at=1.943e-6
meas tran y1cm_run find y1cm at=4.396e-6
meas tran vcmi_run find v(vcmi) at=4.396e-6
print t_settle_ns step_mv reset_ua
.endc
.end

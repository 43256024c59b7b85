* Drawn first integrator alone: settling to 0.1 % for a 0.5 FS charge packet in phase 2
.include $ROOT/netlist/int1.spice

* RST is released on the rise of CLK at 2T. The DAC lines follow PH2D from the start, as the
* clock generator's DACEN does, so the units' bottom plates hold the references' levels.
* The 25 mV input steps in during phase 2 of clock 3, is sampled in phase 1 of clock 4 and is
* integrated in phase 2 of clock 4. The DAC code is 4 of 8, so the DAC adds no charge.
.param period=976.5625n
.param half={period/2}

* supplies, bias currents, reference and VCMI as on die
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
ib1 ib1 0 10u
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100
vcm0 vcm0 0 1.2
rcm vcm0 vcmi 10k
xccm vcmi 0 cap_cmim w=81.65u l=81.65u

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
rrst rsts rst 50
rrstb rstbs rstb 50

* DAC code 4 of 8: the hi and lo lines as the drivers in the quantizer make them, each through
* 50 ohm with 1 ns edges, 0.5 ns after PH2D (the drivers' delay at tt)
vdon dons 0 pulse(0 {vdd} {half + 11.5n} 1n 1n {half - 17n} {period})
vdoff doffs 0 pulse({vdd} 0 {half + 11.5n} 1n 1n {half - 17n} {period})
vdlow dlows 0 0
vdhigh dhighs 0 {vdd}
rhi1 dons hi1 50
rhib1 doffs hib1 50
rlo1 dlows lo1 50
rlob1 dhighs lob1 50
rhi2 dons hi2 50
rhib2 doffs hib2 50
rlo2 dlows lo2 50
rlob2 dhighs lob2 50
rhi3 dons hi3 50
rhib3 doffs hib3 50
rlo3 dlows lo3 50
rlob3 dhighs lob3 50
rhi4 dons hi4 50
rhib4 doffs hib4 50
rlo4 dlows lo4 50
rlob4 dhighs lob4 50
rhi5 dlows hi5 50
rhib5 dhighs hib5 50
rlo5 dons lo5 50
rlob5 doffs lob5 50
rhi6 dlows hi6 50
rhib6 dhighs hib6 50
rlo6 dons lo6 50
rlob6 doffs lob6 50
rhi7 dlows hi7 50
rhib7 dhighs hib7 50
rlo7 dons lo7 50
rlob7 doffs lob7 50
rhi8 dlows hi8 50
rhib8 dhighs hib8 50
rlo8 dons lo8 50
rlob8 doffs lob8 50

xint1 vip vin vrefp vrefn vcmi y1p y1n y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib1 avdd 0 int1

* The second integrator's input branches on y1, switched as in int2: Cy2d (eight 125 fF
* units) reaches vg2 only while PH1D is high, and Cy2s (four units) samples y1 on its bottom
* plate in PH1D and dumps into the other side's vg2 in PH2. The virtual grounds and vmid
* stand at 1.2 V through 1 kohm. Each switch is int2's transmission gate written out as kit
* devices (12u/0.45u nmos, 24u/0.45u pmos), because the switches belong to int2 and not to
* the drawn core.
vvg vgs 0 1.2
rvg2p vgs vg2p 1k
rvg2n vgs vg2n 1k
rvmid vgs vmid 1k
* each unit its own instance, as in int2: a multiplier on the kit's subcircuit could be dropped,
* and copies would share one mismatch draw
xcy2dp1 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp2 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp3 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp4 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp5 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp6 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp7 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dp8 ydp y1p cap_cmim w=9.075u l=9.075u
xcy2dn1 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn2 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn3 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn4 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn5 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn6 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn7 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2dn8 ydn y1n cap_cmim w=9.075u l=9.075u
xcy2sp1 typ bysp cap_cmim w=9.075u l=9.075u
xcy2sp2 typ bysp cap_cmim w=9.075u l=9.075u
xcy2sp3 typ bysp cap_cmim w=9.075u l=9.075u
xcy2sp4 typ bysp cap_cmim w=9.075u l=9.075u
xcy2sn1 tyn bysn cap_cmim w=9.075u l=9.075u
xcy2sn2 tyn bysn cap_cmim w=9.075u l=9.075u
xcy2sn3 tyn bysn cap_cmim w=9.075u l=9.075u
xcy2sn4 tyn bysn cap_cmim w=9.075u l=9.075u
xs1n ydp ph1d vg2p 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs1p vg2p ph1db ydp avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs2n ydn ph1d vg2n 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs2p vg2n ph1db ydn avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs3n y1p ph1d bysp 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs3p bysp ph1db y1p avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs4n y1n ph1d bysn 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs4p bysn ph1db y1n avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs5n bysp ph2d bysn 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs5p bysn ph2db bysp avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs6n typ ph1 vmid 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs6p vmid ph1b typ avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs7n tyn ph1 vmid 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs7p vmid ph1b tyn avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs8n typ ph2 vg2n 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs8p vg2n ph2b typ avdd sg13_hv_pmos w=24u l=0.45u ng=4
xs9n tyn ph2 vg2p 0 sg13_hv_nmos w=12u l=0.45u ng=2
xs9p vg2p ph2b tyn avdd sg13_hv_pmos w=24u l=0.45u ng=4

.save v(y1p) v(y1n) v(ph2)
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
print t_settle_ns step_mv
.endc
.end

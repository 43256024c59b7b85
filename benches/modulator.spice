* ouro-shunt modulator: 256 clocks each at 0, +0.8 FS and -0.8 FS
.include $ROOT/benches/fixture.spice

* The schedule is in clocks of 976.5625 ns (1.024 MHz), so 256 clocks are 250 us.
* RST is released on the rises of CLK at clocks 40, 312 and 584, the first one 16 clocks
* after the bias is up (the start-up row allows 20 us), and each run is reset again for 16 clocks.
* reset from the DVDD domain, through 50 ohm in the fixture
vrst rsts 0 pwl(0 {vcore} {39.75*period} {vcore} {39.75*period + 1n} 0
+ {296.25*period} 0 {296.25*period + 1n} {vcore} {311.75*period} {vcore} {311.75*period + 1n} 0
+ {568.25*period} 0 {568.25*period + 1n} {vcore} {583.75*period} {vcore} {583.75*period + 1n} 0)

* test signal across the shunt, moved while RST is high
vrail rail 0 {vcore}
vsig sig 0 pwl(0 0 {296.5*period} 0 {296.5*period + 1u} {0.8*fs_volts}
+ {568.5*period} {0.8*fs_volts} {568.5*period + 1u} {-0.8*fs_volts})

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(avdds) i(vavdd)
.save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

* KLU is faster than the default sparse solver on this netlist
.option klu
.tran {period/4} {840.5*period} 0 10n


.control
set wr_singlescale
set wr_vecnames
run
rusage time

* power over the zero run, swings over the +-0.8 FS runs
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
meas tran iavdd avg i(vavdd) from=39.0625u to=289.0625u
meas tran vavdd avg v(avdds) from=39.0625u to=289.0625u
meas tran y1max_plus max y1 from=304.6875u to=554.6875u
meas tran y1min_plus min y1 from=304.6875u to=554.6875u
meas tran y1max_minus max y1 from=570.3125u to=820.3125u
meas tran y1min_minus min y1 from=570.3125u to=820.3125u
meas tran y2max_plus max y2 from=304.6875u to=554.6875u
meas tran y2min_plus min y2 from=304.6875u to=554.6875u
meas tran y2max_minus max y2 from=570.3125u to=820.3125u
meas tran y2min_minus min y2 from=570.3125u to=820.3125u
let avdd_mw = -1000 * iavdd * vavdd
compose y1swing values abs(y1max_plus) abs(y1min_plus) abs(y1max_minus) abs(y1min_minus)
compose y2swing values abs(y2max_plus) abs(y2min_plus) abs(y2max_minus) abs(y2min_minus)
let y1_peak_mv = 1000 * vecmax(y1swing)
let y2_peak_mv = 1000 * vecmax(y2swing)
print avdd_mw y1_peak_mv y2_peak_mv

* codes on a quarter-period grid, so that every rise of CLK is a point
echo "period 976.5625e-9"
echo "release_clocks 40 312 584"
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc
.end

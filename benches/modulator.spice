* ouro-shunt modulator, one part: 256 clocks at a DC input after an RST preroll
* The part's deck sets xin (the input as a share of full scale), rail (the sensed common mode) and
* release, the clock on whose rise RST is released (0 keeps RST low from the operating point on).
.include $ROOT/benches/fixture.spice

* RST from the DVDD domain, released on the rise of CLK (clocks of 976.5625 ns)
.param rst_level={release > 0 ? vcore : 0}
.param rst_fall={max(release - 0.25, 0.25)*period}
vrst rsts 0 pwl(0 {rst_level} {rst_fall} {rst_level} {rst_fall + 1n} 0)
.csparam release={release}

* sensed rail and test signal across the shunt
vrail rail 0 {rail}
vsig sig 0 {xin*fs_volts}

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(avdds) i(vavdd)
.save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

* KLU is faster than the default sparse solver on this netlist
.option klu
.tran {period/4} {(release + 256.25)*period} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage all

* power and swings over the 256 clocks after the release
let t_start = release*976.5625e-9
let t_stop = (release + 256)*976.5625e-9
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
meas tran iavdd avg i(vavdd) from=$&t_start to=$&t_stop
meas tran vavdd avg v(avdds) from=$&t_start to=$&t_stop
meas tran y1max max y1 from=$&t_start to=$&t_stop
meas tran y1min min y1 from=$&t_start to=$&t_stop
meas tran y2max max y2 from=$&t_start to=$&t_stop
meas tran y2min min y2 from=$&t_start to=$&t_stop
let avdd_mw = -1000 * iavdd * vavdd
compose y1swing values abs(y1max) abs(y1min)
compose y2swing values abs(y2max) abs(y2min)
let y1_peak_mv = 1000 * vecmax(y1swing)
let y2_peak_mv = 1000 * vecmax(y2swing)
print avdd_mw y1_peak_mv y2_peak_mv

* codes on a quarter-period grid, so that every rise of CLK is a point
echo "period 976.5625e-9"
echo "release_clocks $&release"
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc

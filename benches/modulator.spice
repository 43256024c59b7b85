* ouro-shunt modulator, one part: 256 clocks at a DC input after a 16-clock RST preroll
* The part's deck sets xin (the input as a share of full scale) and rail (the sensed common mode).
.include $ROOT/benches/fixture.spice

* RST from the DVDD domain, released on the rise of CLK at clock 16 (clocks of 976.5625 ns)
vrst rsts 0 pwl(0 {vcore} {15.75*period} {vcore} {15.75*period + 1n} 0)

* sensed rail and test signal across the shunt
vrail rail 0 {rail}
vsig sig 0 {xin*fs_volts}

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(avdds) i(vavdd)
.save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

* KLU is faster than the default sparse solver on this netlist
.option klu
.tran {period/4} {272.25*period} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage all

* power and swings over the 256 clocks after the release
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
meas tran iavdd avg i(vavdd) from=15.625u to=265.625u
meas tran vavdd avg v(avdds) from=15.625u to=265.625u
meas tran y1max max y1 from=15.625u to=265.625u
meas tran y1min min y1 from=15.625u to=265.625u
meas tran y2max max y2 from=15.625u to=265.625u
meas tran y2min min y2 from=15.625u to=265.625u
let avdd_mw = -1000 * iavdd * vavdd
compose y1swing values abs(y1max) abs(y1min)
compose y2swing values abs(y2max) abs(y2min)
let y1_peak_mv = 1000 * vecmax(y1swing)
let y2_peak_mv = 1000 * vecmax(y2swing)
print avdd_mw y1_peak_mv y2_peak_mv

* codes on a quarter-period grid, so that every rise of CLK is a point
echo "period 976.5625e-9"
echo "release_clocks 16"
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc

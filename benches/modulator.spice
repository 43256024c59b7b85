* ouro-shunt modulator, one part: its clocks at a DC input after an RST preroll
.include $ROOT/benches/part.spice

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(avdds) v(avdd) i(vavdd)
.save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

* a 40 ns maximum step in the quiet part of each clock
.tran {period/4} {(release + clocks + 0.25)*period} 0 40n

.control
set wr_singlescale
set wr_vecnames
run
rusage all

* power and swings over the clocks after the release
let t_start = release*976.5625e-9
let t_stop = (release + clocks)*976.5625e-9
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
meas tran iavdd avg i(vavdd) from=$&t_start to=$&t_stop
meas tran vavdd avg v(avdds) from=$&t_start to=$&t_stop
meas tran y1max max y1 from=$&t_start to=$&t_stop
meas tran y1min min y1 from=$&t_start to=$&t_stop
meas tran y2max max y2 from=$&t_start to=$&t_stop
meas tran y2min min y2 from=$&t_start to=$&t_stop
meas tran avddmin min v(avdd) from=$&t_start to=$&t_stop
let avdd_mw = -1000 * iavdd * vavdd
compose y1swing values abs(y1max) abs(y1min)
compose y2swing values abs(y2max) abs(y2min)
let y1_peak_mv = 1000 * vecmax(y1swing)
let y2_peak_mv = 1000 * vecmax(y2swing)
* the deepest AVDD dip at the IP's pin below the source, the static drop in the 1 ohm included
let avdd_dip_mv = 1000 * (vavdd - avddmin)
print avdd_mw y1_peak_mv y2_peak_mv avdd_dip_mv

* codes on a quarter-period grid, so that every rise of CLK is a point
echo "period 976.5625e-9"
echo "release_clocks $&release"
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc

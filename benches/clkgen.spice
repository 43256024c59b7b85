* Clock generator: non-overlap gaps, delayed phases, edges, reset release and DAC enable into the
* switch loads and the wire loads of netlist/modulator.spice
.include $ROOT/netlist/quantizer.spice

.param per=976.5625n

vsup sup 0 {vdd}
rsup sup avdd 1
vcore dvdd 0 {vcore}
vfull full 0 {vdd}
vcm vcml 0 1.2

* clk and rstin from DVDD-level sources through 50 ohm; rstin falls while clk is high
vclk clks 0 pulse(0 {vcore} 100n 1n 1n {per/2-1n} {per})
rclk clks clk 50
vrst rsts 0 pwl(0 0 300n 0 301n {vcore} 2300n {vcore} 2301n 0)
rrst rsts rstin 50

xdut clk rstin ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rst rstb dacen dvdd avdd 0 clkgen

* ph1: top plates of Cs (int1) and of Cy2s (int2)
xt11 vcml vcml ph1 ph1b avdd 0 tgate
xt12 vcml vcml ph1 ph1b avdd 0 tgate
xt13 vcml vcml ph1 ph1b avdd 0 tgate
xt14 vcml vcml ph1 ph1b avdd 0 tgate

* ph2: virtual-ground switches, four a side in int1 and one a side in int2
xt21 vcml vcml ph2 ph2b avdd 0 tgate
xt22 vcml vcml ph2 ph2b avdd 0 tgate
xt23 vcml vcml ph2 ph2b avdd 0 tgate
xt24 vcml vcml ph2 ph2b avdd 0 tgate
xt25 vcml vcml ph2 ph2b avdd 0 tgate
xt26 vcml vcml ph2 ph2b avdd 0 tgate
xt27 vcml vcml ph2 ph2b avdd 0 tgate
xt28 vcml vcml ph2 ph2b avdd 0 tgate
xt29 vcml vcml ph2 ph2b avdd 0 tgate
xt210 vcml vcml ph2 ph2b avdd 0 tgate

* CMFB switches of the two OTAs, four on each phase in each OTA
xs1n1 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p1 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n2 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p2 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n3 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p3 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n4 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p4 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n5 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p5 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n6 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p6 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n7 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p7 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs1n8 vcml ph1 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1p8 vcml ph1b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n1 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p1 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n2 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p2 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n3 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p3 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n4 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p4 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n5 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p5 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n6 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p6 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n7 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p7 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xs2n8 vcml ph2 vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2p8 vcml ph2b vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1

* ph1d: input sampling and the eight DAC shorts in int1, Cy2s sampling and Cy2d in int2
xd11 vcml vcml ph1d ph1db avdd 0 tgate
xd12 vcml vcml ph1d ph1db avdd 0 tgate
xd13 vcml vcml ph1d ph1db avdd 0 tgate
xd14 vcml vcml ph1d ph1db avdd 0 tgate
xd15 vcml vcml ph1d ph1db avdd 0 tgate
xd16 vcml vcml ph1d ph1db avdd 0 tgate
xd17 vcml vcml ph1d ph1db avdd 0 tgate
xd18 vcml vcml ph1d ph1db avdd 0 tgate
xd19 vcml vcml ph1d ph1db avdd 0 tgate
xd110 vcml vcml ph1d ph1db avdd 0 tgate
xd111 vcml vcml ph1d ph1db avdd 0 tgate
xd112 vcml vcml ph1d ph1db avdd 0 tgate
xd113 vcml vcml ph1d ph1db avdd 0 tgate
xd114 vcml vcml ph1d ph1db avdd 0 tgate

* ph2d: bottom-plate shorts, two in int1 and one in int2
xd21 vcml vcml ph2d ph2db avdd 0 tgate
xd22 vcml vcml ph2d ph2db avdd 0 tgate
xd23 vcml vcml ph2d ph2db avdd 0 tgate

* rst: reset across Ci1 and Ci2, the two reset switches of each OTA and its reset amplifier's enable
xr1 vcml vcml rst rstb avdd 0 tgate
xr2 vcml vcml rst rstb avdd 0 tgate
xr3 vcml vcml rst rstb avdd 0 tgate
xr4 vcml vcml rst rstb avdd 0 tgate
xhn1 vcml rst vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xhp1 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xhn2 vcml rst vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xhp2 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xhn3 vcml rst vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xhp3 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xhn4 vcml rst vcml 0 sg13_hv_nmos w=1u l=0.45u ng=1
xhp4 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xhe1 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1
xhe2 vcml rstb vcml avdd sg13_hv_pmos w=2u l=0.45u ng=1

* cmp and dacen: the quantizer itself, y2 at the ladder centre, so every comparator decides
* at least half an LSB from its threshold
xquant vmid vmid cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u

* CMP is low from the start, so the comparators' latches would come out of the operating point
* balanced, and resolving that in the first nanoseconds stopped a run: start them decided
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0

* wire loads as in netlist/modulator.spice, the only place they are
cw1 ph1 0 150f
cw2 ph1b 0 150f
cw3 ph2 0 150f
cw4 ph2b 0 150f
cw5 ph1d 0 150f
cw6 ph1db 0 150f
cw7 ph2d 0 150f
cw8 ph2db 0 150f
cw9 rst 0 150f
cw10 rstb 0 150f
cw11 cmp 0 100f
cw12 dacen 0 100f

.save v(clk) v(rstin) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph1d) v(ph1db) v(ph2d) v(ph2db) v(cmp) v(rst) v(rstb) v(dacen) v(full)

.control
option noinit
tran 0.1n 4.1u 0 0.2n

let vdd = v(full)[0]
let vmid = vdd / 2
let vlo = 0.1 * vdd
let vhi = 0.9 * vdd
let vcmid = 0.5 * v(clk)[0] + 0.5 * vecmax(v(clk))

* the third clock period: clk rises at 3.03 us and falls at 3.52 us
meas tran ph2fall when v(ph2)=$&vmid fall=1 td=3u > /dev/null
meas tran ph2dfall when v(ph2d)=$&vmid fall=1 td=3u > /dev/null
meas tran ph1rise when v(ph1)=$&vmid rise=1 td=3u > /dev/null
meas tran ph1fall when v(ph1)=$&vmid fall=1 td=3.3u > /dev/null
meas tran ph1dfall when v(ph1d)=$&vmid fall=1 td=3.3u > /dev/null
meas tran ph2rise when v(ph2)=$&vmid rise=1 td=3.3u > /dev/null

let gap12_ns = 1e9 * (ph2rise - ph1dfall)
let gap21_ns = 1e9 * (ph1rise - ph2dfall)
let d1_ns = 1e9 * (ph1dfall - ph1fall)
let d2_ns = 1e9 * (ph2dfall - ph2fall)

* slowest 10-90 % edge over every line, both directions
let edge_ns = 0
foreach line ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp dacen
  meas tran trise trig v($line) val=$&vlo rise=1 td=3u targ v($line) val=$&vhi rise=1 td=3u > /dev/null
  meas tran tfall trig v($line) val=$&vhi fall=1 td=3u targ v($line) val=$&vlo fall=1 td=3u > /dev/null
  let edge_ns = max(edge_ns, 1e9 * max(trise, tfall))
end
meas tran trise trig v(rst) val=$&vlo rise=1 td=200n targ v(rst) val=$&vhi rise=1 td=200n > /dev/null
meas tran tfall trig v(rst) val=$&vhi fall=1 td=2u targ v(rst) val=$&vlo fall=1 td=2u > /dev/null
let edge_ns = max(edge_ns, 1e9 * max(trise, tfall))
meas tran trise trig v(rstb) val=$&vlo rise=1 td=2u targ v(rstb) val=$&vhi rise=1 td=2u > /dev/null
meas tran tfall trig v(rstb) val=$&vhi fall=1 td=200n targ v(rstb) val=$&vlo fall=1 td=200n > /dev/null
let edge_ns = max(edge_ns, 1e9 * max(trise, tfall))

* reset: set within 5 ns of rstin, released within 5 ns of the first clk rise after rstin falls
meas tran rstinrise when v(rstin)=$&vcmid rise=1 > /dev/null
meas tran rstrise when v(rst)=$&vmid rise=1 td=200n > /dev/null
meas tran rstinfall when v(rstin)=$&vcmid fall=1 > /dev/null
meas tran rstfall when v(rst)=$&vmid fall=1 td=$&rstinfall > /dev/null
meas tran firstrise when v(clk)=$&vcmid rise=1 td=$&rstinfall > /dev/null
let set_delay = rstrise - rstinrise
let release_delay = rstfall - firstrise
let rst_ok = 0
if set_delay lt 5n
  if release_delay gt 0
    if release_delay lt 5n
      let rst_ok = 1
    end
  end
end

* DAC enable: rising with PH2D through RST (CMP low, the comparators idle) and after it
meas tran cmprst max v(cmp) from=$&rstrise to=$&rstfall > /dev/null
meas tran ph2drst when v(ph2d)=$&vmid rise=1 td=$&rstrise > /dev/null
meas tran enrst when v(dacen)=$&vmid rise=1 td=$&rstrise > /dev/null
let en_rst_ns = 1e9 * (enrst - ph2drst)
meas tran ph2drise when v(ph2d)=$&vmid rise=1 td=3.3u > /dev/null
meas tran enrise when v(dacen)=$&vmid rise=1 td=3.3u > /dev/null
let en_delay_ns = 1e9 * (enrise - ph2drise)

* time the comparators have to decide and latch: the CMP rise at the fall of PH1 to the DACEN rise
meas tran cmprise when v(cmp)=$&vmid rise=1 td=3.3u > /dev/null
let decide_ns = 1e9 * (enrise - cmprise)
* after the release the comparators first evaluate at the first fall of PH1 (within 1 ns before to
* 2 ns after it), not in the gap before it
meas tran cmpfirst when v(cmp)=$&vmid rise=1 td=$&rstfall > /dev/null
meas tran ph1first when v(ph1)=$&vmid fall=1 td=$&rstfall > /dev/null
let cmp_lag_ns = 1e9 * (cmpfirst - ph1first)
let en_ok = 0
if ph2drst lt rstfall
  if cmprst lt vlo
    if cmp_lag_ns gt -1
      if cmp_lag_ns lt 2
        let en_ok = 1
      end
    end
  end
end
let en_ok = en_ok * (abs(en_delay_ns) lt 1) * (abs(en_rst_ns) lt 1)

* each line and its complement: time in the third period where both sit on the same side of mid
let pair_ns = 0
let same = 1 - abs((v(ph1) gt vmid) - (v(ph1b) gt vmid))
meas tran tsame integ same from=3u to=4u > /dev/null
let pair_ns = max(pair_ns, 1e9 * tsame)
let same = 1 - abs((v(ph2) gt vmid) - (v(ph2b) gt vmid))
meas tran tsame integ same from=3u to=4u > /dev/null
let pair_ns = max(pair_ns, 1e9 * tsame)
let same = 1 - abs((v(ph1d) gt vmid) - (v(ph1db) gt vmid))
meas tran tsame integ same from=3u to=4u > /dev/null
let pair_ns = max(pair_ns, 1e9 * tsame)
let same = 1 - abs((v(ph2d) gt vmid) - (v(ph2db) gt vmid))
meas tran tsame integ same from=3u to=4u > /dev/null
let pair_ns = max(pair_ns, 1e9 * tsame)
let same = 1 - abs((v(rst) gt vmid) - (v(rstb) gt vmid))
meas tran tsame integ same from=3u to=4u > /dev/null
let pair_ns = max(pair_ns, 1e9 * tsame)
let pair_ok = pair_ns lt 2

* every condition of the clock generator at once: gaps 5 to 20 ns, delays 2 to 5 ns, edges under 2 ns,
* at least 7 ns to decide
let clk_ok = rst_ok * en_ok * pair_ok
let clk_ok = clk_ok * (gap12_ns ge 5) * (gap12_ns le 20) * (gap21_ns ge 5) * (gap21_ns le 20)
let clk_ok = clk_ok * (d1_ns ge 2) * (d1_ns le 5) * (d2_ns ge 2) * (d2_ns le 5) * (edge_ns lt 2)
let clk_ok = clk_ok * (decide_ns ge 7)

print gap12_ns
print gap21_ns
print d1_ns
print d2_ns
print edge_ns
print rst_ok
print en_delay_ns
print decide_ns
print cmp_lag_ns
print en_ok
print pair_ns
print clk_ok
.endc
.end

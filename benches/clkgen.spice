* Clock generator: non-overlap gaps, delayed phases, edges, reset release and DAC enable into the
* switch loads and the wire loads of netlist/modulator.spice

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

* ph1: top-plate tgates of Cs and the DAC
xt1a vcml vcml ph1 ph1b avdd 0 tgate
xt1b vcml vcml ph1 ph1b avdd 0 tgate
xt1c vcml vcml ph1 ph1b avdd 0 tgate
xt1d vcml vcml ph1 ph1b avdd 0 tgate

* ph2: virtual-ground tgates
xt2a vcml vcml ph2 ph2b avdd 0 tgate
xt2b vcml vcml ph2 ph2b avdd 0 tgate
xt2c vcml vcml ph2 ph2b avdd 0 tgate
xt2d vcml vcml ph2 ph2b avdd 0 tgate

* CMFB switches of the two OTAs, eight small ones on each phase
xs1n1 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n2 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n3 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n4 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n5 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n6 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n7 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1n8 vcml ph1 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs1p1 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p2 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p3 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p4 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p5 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p6 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p7 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs1p8 vcml ph1b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2n1 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n2 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n3 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n4 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n5 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n6 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n7 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2n8 vcml ph2 vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xs2p1 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p2 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p3 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p4 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p5 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p6 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p7 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xs2p8 vcml ph2b vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1

* ph1d: input, Cy2s and DAC-shorting tgates
xd1a vcml vcml ph1d ph1db avdd 0 tgate
xd1b vcml vcml ph1d ph1db avdd 0 tgate
xd1c vcml vcml ph1d ph1db avdd 0 tgate
xd1d vcml vcml ph1d ph1db avdd 0 tgate
xd1e vcml vcml ph1d ph1db avdd 0 tgate
xd1f vcml vcml ph1d ph1db avdd 0 tgate
xd1g vcml vcml ph1d ph1db avdd 0 tgate
xd1h vcml vcml ph1d ph1db avdd 0 tgate
xd1i vcml vcml ph1d ph1db avdd 0 tgate
xd1j vcml vcml ph1d ph1db avdd 0 tgate
xd1k vcml vcml ph1d ph1db avdd 0 tgate
xd1l vcml vcml ph1d ph1db avdd 0 tgate

* ph2d: bottom-plate shorting tgates
xd2a vcml vcml ph2d ph2db avdd 0 tgate
xd2b vcml vcml ph2d ph2db avdd 0 tgate

* cmp: eight comparator clocks, 40 fF each
xcc1 cmp 0 cap_cmim w=5.16u l=5.16u
xcc2 cmp 0 cap_cmim w=5.16u l=5.16u
xcc3 cmp 0 cap_cmim w=5.16u l=5.16u
xcc4 cmp 0 cap_cmim w=5.16u l=5.16u
xcc5 cmp 0 cap_cmim w=5.16u l=5.16u
xcc6 cmp 0 cap_cmim w=5.16u l=5.16u
xcc7 cmp 0 cap_cmim w=5.16u l=5.16u
xcc8 cmp 0 cap_cmim w=5.16u l=5.16u

* rst: integrator reset tgates
xr1 vcml vcml rst rstb avdd 0 tgate
xr2 vcml vcml rst rstb avdd 0 tgate
xr3 vcml vcml rst rstb avdd 0 tgate
xr4 vcml vcml rst rstb avdd 0 tgate

* rst, rstb: switches of the bias cell's reset divider
xhn vcml rst vcml 0 sg13_hv_nmos w=28u l=0.45u ng=1
xhp vcml rstb vcml avdd sg13_hv_pmos w=64u l=0.45u ng=1

* dacen: the en inputs of the eight DAC drivers, two NAND3 inputs each (6u nmos, 4u pmos)
xen1n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen1p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen2n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen2p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen3n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen3p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen4n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen4p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen5n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen5p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen6n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen6p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen7n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen7p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen8n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen8p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen9n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen9p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen10n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen10p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen11n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen11p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen12n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen12p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen13n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen13p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen14n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen14p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen15n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen15p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xen16n vcml dacen vcml 0 sg13_hv_nmos w=6u l=0.45u ng=1
xen16p vcml dacen vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1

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

* every condition of the clock generator at once: gaps 5 to 20 ns, delays 2 to 5 ns, edges under 2 ns
let clk_ok = rst_ok * en_ok * pair_ok
let clk_ok = clk_ok * (gap12_ns ge 5) * (gap12_ns le 20) * (gap21_ns ge 5) * (gap21_ns le 20)
let clk_ok = clk_ok * (d1_ns ge 2) * (d1_ns le 5) * (d2_ns ge 2) * (d2_ns le 5) * (edge_ns lt 2)

print gap12_ns
print gap21_ns
print d1_ns
print d2_ns
print edge_ns
print rst_ok
print en_delay_ns
print cmp_lag_ns
print en_ok
print pair_ns
print clk_ok
.endc
.end

* Clock generator: non-overlap gaps, delayed phases, edges and reset release into the switch loads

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

xdut clk rstin ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rst rstb dvdd avdd 0 clkgen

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

* ph2d: bottom-plate shorting tgates and the DAC-driver gates
xd2a vcml vcml ph2d ph2db avdd 0 tgate
xd2b vcml vcml ph2d ph2db avdd 0 tgate
xg2n1 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n2 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n3 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n4 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n5 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n6 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n7 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2n8 vcml ph2d vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xg2p1 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p2 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p3 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p4 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p5 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p6 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p7 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xg2p8 vcml ph2d vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1

* cmp: eight comparator clocks, 40 fF each
xcc1 cmp 0 cap_cmim w=5.16u l=5.16u
xcc2 cmp 0 cap_cmim w=5.16u l=5.16u
xcc3 cmp 0 cap_cmim w=5.16u l=5.16u
xcc4 cmp 0 cap_cmim w=5.16u l=5.16u
xcc5 cmp 0 cap_cmim w=5.16u l=5.16u
xcc6 cmp 0 cap_cmim w=5.16u l=5.16u
xcc7 cmp 0 cap_cmim w=5.16u l=5.16u
xcc8 cmp 0 cap_cmim w=5.16u l=5.16u

* rst: integrator reset tgates and the DAC-driver gates
xr1 vcml vcml rst rstb avdd 0 tgate
xr2 vcml vcml rst rstb avdd 0 tgate
xr3 vcml vcml rst rstb avdd 0 tgate
xr4 vcml vcml rst rstb avdd 0 tgate
xgrn1 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn2 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn3 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn4 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn5 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn6 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn7 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrn8 vcml rst vcml 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgrp1 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp2 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp3 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp4 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp5 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp6 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp7 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgrp8 vcml rst vcml avdd sg13_hv_pmos w=4u l=0.45u ng=1

.save v(clk) v(rstin) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph1d) v(ph1db) v(ph2d) v(ph2db) v(cmp) v(rst) v(rstb) v(full)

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
foreach line ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp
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

print gap12_ns
print gap21_ns
print d1_ns
print d2_ns
print edge_ns
print rst_ok
.endc
.end

* ouro-shunt modulator: sinc2 mean at +0.4 FS for a sensed common mode of 1.15 V and of 1.25 V
.include $ROOT/benches/fixture.spice

* RST is released on the rises of CLK at clocks 40 and 312 (clocks of 976.5625 ns),
* and the rail moves from 1.15 V to 1.25 V while RST is high in between.
* reset from the DVDD domain, through 50 ohm in the fixture
vrst rsts 0 pwl(0 {vcore} {39.75*period} {vcore} {39.75*period + 1n} 0
+ {296.25*period} 0 {296.25*period + 1n} {vcore} {311.75*period} {vcore} {311.75*period + 1n} 0)

* sensed rail and test signal
vrail rail 0 pwl(0 1.15 {296.5*period} 1.15 {296.5*period + 1u} 1.25)
vsig sig 0 {0.4*fs_volts}

.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
* KLU is faster than the default sparse solver on this netlist
.option klu
.tran {period/4} {568.5*period} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
echo "period 976.5625e-9"
echo "release_clocks 40 312"
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
.endc
.end

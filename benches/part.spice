* ouro-shunt modulator part: fixture, RST and the sensed input
* The part's deck sets xin (the input as a share of full scale), rail (the sensed common mode),
* release (the clock on whose rise RST is released, 0 keeps RST low from the operating point on)
* and clocks (the clocks run after the release).
.include $ROOT/benches/fixture.spice

* RST from the DVDD domain, released on the rise of CLK (clocks of 976.5625 ns)
.param rst_level={release > 0 ? vcore : 0}
.param rst_fall={max(release - 0.25, 0.25)*period}
vrst rsts 0 pwl(0 {rst_level} {rst_fall} {rst_level} {rst_fall + 1n} 0)
.csparam release={release}
.csparam clocks={clocks}

* sensed rail and test signal across the shunt
vrail rail 0 {rail}
vsig sig 0 {xin*fs_volts}

* KLU is faster than the default sparse solver on this netlist
.option klu

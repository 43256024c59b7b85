* Bench fixture of the whole modulator: supplies, reference, clock and code loads
.include $ROOT/netlist/int1.spice
.include $ROOT/netlist/int2.spice
.include $ROOT/netlist/quantizer.spice
.include $ROOT/netlist/modulator.spice
.include $ROOT/benches/shunt.spice

.param period=976.5625n
.param fs_volts=50m

* supplies; every part starts from the bias's operating point
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
vdvdd dvdd 0 {vcore}

* reference, 1.2 V common mode, through 100 ohm
vrefp refps 0 1.225
vrefn refns 0 1.175
rrefp refps vrefp 100
rrefn refns vrefn 100

* clock from the DVDD domain, 50 ohm and 1 ns edges
vclk clks 0 pulse(0 {vcore} 0 1n 1n {period/2 - 1n} {period})
rclk clks clk 50
rrst rsts rst 50

xshunt rail sig vinp vinn shunt
xmod vinp vinn vrefp vrefn clk rst d1 d2 d3 d4 d5 d6 d7 d8 avdd 0 dvdd modulator

* the load of each code line as the decimator's input: about 50 fF of routing to the
* decimator's edge plus the D pin of one of its input flip-flops (about 5 fF), 55 fF in all
xl1 d1 0 cparasitic c=55f
xl2 d2 0 cparasitic c=55f
xl3 d3 0 cparasitic c=55f
xl4 d4 0 cparasitic c=55f
xl5 d5 0 cparasitic c=55f
xl6 d6 0 cparasitic c=55f
xl7 d7 0 cparasitic c=55f
xl8 d8 0 cparasitic c=55f

* Bench model of the shunt in the core rail, with the rail's logic noise
.include $ROOT/build/noise/logic_noise.spice

* rail: the sensed rail common mode; sig: the differential test signal across the shunt
.subckt shunt rail sig vinp vinn
xnoise cm dm logic_noise
bp sp 0 v = v(rail) + v(cm) + 0.5 * (v(sig) + v(dm))
bn sn 0 v = v(rail) + v(cm) - 0.5 * (v(sig) + v(dm))

* sense lines
rp sp vinp 20
rn sn vinn 20
.ends shunt

* tgate on-resistance at the top of the input common-mode range
.param vsig=1.32

vdd avdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vsig a 0 {vsig}
vsense b bm 0
vload bm 0 {vsig - 1m}
xdut a b en enb avdd 0 tgate

.control
op
let ron = 1m / abs(i(vsense))
print ron
.endc
.end

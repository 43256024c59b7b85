* Model parameters: the quantizer's thresholds at y2, kickback included, the second integrator driving y2
* The model bench writes the phases and the sense lines sp and sn ahead of this deck: y2 steps to
* a new level 50 ns after each decision, through Cx2, and the bench moves each level by bisection
* from run to run. The second integrator is clocked as in the modulator, so that its CMFB holds
* y2's common mode where the comparators see it, and is released from reset 20 ns in.
.param period=976.5625n
.param half={period/2}

* supply and OTA2's bias current, as in the thresh bench
vavdd avdds 0 {vdd}
ravdd avdds avdd 1
* the modulator's AVDD decoupling, on the rail that these blocks share in the IP
xdavdd1 avdd 0 cap_cmim w=258u l=258u
xdavdd2 avdd 0 cap_cmim w=258u l=258u
xdavdd3 avdd 0 cap_cmim w=258u l=258u
xdavdd4 avdd 0 cap_cmim w=258u l=258u
xdavdd5 avdd 0 cap_cmim w=258u l=258u
xdavdd6 avdd 0 cap_cmim w=258u l=258u
xdavdd7 avdd 0 cap_cmim w=258u l=258u
xdavdd8 avdd 0 cap_cmim w=258u l=258u
xdavdd9 avdd 0 cap_cmim w=258u l=258u
xdavdd10 avdd 0 cap_cmim w=258u l=258u
xdavdd11 avdd 0 cap_cmim w=258u l=258u
xdavdd12 avdd 0 cap_cmim w=258u l=258u
xdavdd13 avdd 0 cap_cmim w=258u l=258u
xdavdd14 avdd 0 cap_cmim w=258u l=258u
ib2 ib2 0 10u

* y1 held at 1.2 V as OTA1 would hold it, no differential; the sense lines through Rin
vy1p y1ps 0 1.2
vy1n y1ns 0 1.2
ry1p y1ps y1p 100
ry1n y1ns y1n 100
xrip sp vinp 0 rppd w=1u l=19u b=0
xrin sn vinn 0 rppd w=1u l=19u b=0

xint2 vinp vinn y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb ib2 avdd 0 int2
xquant y2p y2n cmp 0 q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd 0 quantizer
xdmid vmid 0 cap_cmim w=81.6u l=81.6u
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vrstb rstb 0 pwl(0 0 20n 0 21n {vdd})

* In reset OTA2's outputs are shorted to the ladder centre and pull it, so the operating point
* holds it at its level
.ic v(vmid)={vdd/2}

* phases at the AVDD level through 50 ohm from the bench's sources (p1s and so on)
rph1 p1s ph1 50
rph1b p1bs ph1b 50
rph1d p1ds ph1d 50
rph1db p1dbs ph1db 50
rph2 p2s ph2 50
rph2b p2bs ph2b 50
rph2d p2ds ph2d 50
rph2db p2dbs ph2db 50

* The DAC drivers' enable stays low: they switch only after each decision, and their lines
* have no DAC here
rdacen dacens 0 1g

* the comparators evaluate from the fall of PH1, half a period into each clock, through 50 ohm
vcmp cmps 0 pulse(0 {vdd} {half - 5n} 1n 1n {half + 9n} {period})
rcmp cmps cmp 50

.save v(y2p) v(y2n) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.option klu
.tran 1n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata thresh.txt v(y2p) v(y2n) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.endc

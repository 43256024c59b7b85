* ouro-shunt modulator: sense inputs to the DVDD-level thermometer code

.subckt modulator vinp vinn vrefp vrefn clk rst d1 d2 d3 d4 d5 d6 d7 d8 avdd avss dvdd

* Rin, 19 squares of 1 um rppd: about 5 kohm, the anti-alias pole with Cs
xrip vinp vip avss rppd w=1u l=19u b=0
xrin vinn vin avss rppd w=1u l=19u b=0

* bias and clocks
xbias vcmi ib1 ib2 avdd avss bias
xclk clk rst ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp rsta rstab dacen dvdd avdd avss clkgen

* loop
xint1 vip vin vrefp vrefn vcmi y1p y1n y1p y1n
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rsta rstab ib1 avdd avss int1
xint2 vip vin y1p y1n y2p y2n y2p y2n vmid ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rsta rstab ib2 avdd avss int2
xquant y2p y2n cmp dacen q1 q2 q3 q4 q5 q6 q7 q8
+ hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 hi3 hib3 lo3 lob3 hi4 hib4 lo4 lob4 hi5 hib5 lo5 lob5 hi6 hib6 lo6 lob6 hi7 hib7 lo7 lob7 hi8 hib8 lo8 lob8
+ vmid avdd avss quantizer

* outputs to the DVDD domain
xo1 q1 d1 dvdd avdd avss outbuf
xo2 q2 d2 dvdd avdd avss outbuf
xo3 q3 d3 dvdd avdd avss outbuf
xo4 q4 d4 dvdd avdd avss outbuf
xo5 q5 d5 dvdd avdd avss outbuf
xo6 q6 d6 dvdd avdd avss outbuf
xo7 q7 d7 dvdd avdd avss outbuf
xo8 q8 d8 dvdd avdd avss outbuf

* 10 pF decoupling of VCMI and the ladder centre, 81.6 um square each
xdcm vcmi avss cap_cmim w=81.6u l=81.6u
xdmid vmid avss cap_cmim w=81.6u l=81.6u

* AVDD decoupling: the phase-start burst draws up to 14 pC within 4 ns, so 1.4 nF keeps the dip under
* 10 mV even with no help from the supply. Fourteen 100 pF squares of cap_cmim, 258 um a side, each its own
* instance like every other capacitor of the IP
xdavdd1 avdd avss cap_cmim w=258u l=258u
xdavdd2 avdd avss cap_cmim w=258u l=258u
xdavdd3 avdd avss cap_cmim w=258u l=258u
xdavdd4 avdd avss cap_cmim w=258u l=258u
xdavdd5 avdd avss cap_cmim w=258u l=258u
xdavdd6 avdd avss cap_cmim w=258u l=258u
xdavdd7 avdd avss cap_cmim w=258u l=258u
xdavdd8 avdd avss cap_cmim w=258u l=258u
xdavdd9 avdd avss cap_cmim w=258u l=258u
xdavdd10 avdd avss cap_cmim w=258u l=258u
xdavdd11 avdd avss cap_cmim w=258u l=258u
xdavdd12 avdd avss cap_cmim w=258u l=258u
xdavdd13 avdd avss cap_cmim w=258u l=258u
xdavdd14 avdd avss cap_cmim w=258u l=258u

* wire loads, the only ones on these lines: the clock generator and the cells carry none.
* The phase and reset lines route across both integrators and the quantizer (150 fF each).
xwph1 ph1 avss cparasitic c=150f
xwph1b ph1b avss cparasitic c=150f
xwph2 ph2 avss cparasitic c=150f
xwph2b ph2b avss cparasitic c=150f
xwph1d ph1d avss cparasitic c=150f
xwph1db ph1db avss cparasitic c=150f
xwph2d ph2d avss cparasitic c=150f
xwph2db ph2db avss cparasitic c=150f
xwrst rsta avss cparasitic c=150f
xwrstb rstab avss cparasitic c=150f
* CMP and the DAC enable run from the clock generator along the quantizer's eight cells
xwcmp cmp avss cparasitic c=100f
xwen dacen avss cparasitic c=100f
xwvcm vcmi avss cparasitic c=100f
* each DAC driver line runs from the quantizer to int1's DAC array, about half the phase route
xwhi1 hi1 avss cparasitic c=60f
xwhib1 hib1 avss cparasitic c=60f
xwlo1 lo1 avss cparasitic c=60f
xwlob1 lob1 avss cparasitic c=60f
xwhi2 hi2 avss cparasitic c=60f
xwhib2 hib2 avss cparasitic c=60f
xwlo2 lo2 avss cparasitic c=60f
xwlob2 lob2 avss cparasitic c=60f
xwhi3 hi3 avss cparasitic c=60f
xwhib3 hib3 avss cparasitic c=60f
xwlo3 lo3 avss cparasitic c=60f
xwlob3 lob3 avss cparasitic c=60f
xwhi4 hi4 avss cparasitic c=60f
xwhib4 hib4 avss cparasitic c=60f
xwlo4 lo4 avss cparasitic c=60f
xwlob4 lob4 avss cparasitic c=60f
xwhi5 hi5 avss cparasitic c=60f
xwhib5 hib5 avss cparasitic c=60f
xwlo5 lo5 avss cparasitic c=60f
xwlob5 lob5 avss cparasitic c=60f
xwhi6 hi6 avss cparasitic c=60f
xwhib6 hib6 avss cparasitic c=60f
xwlo6 lo6 avss cparasitic c=60f
xwlob6 lob6 avss cparasitic c=60f
xwhi7 hi7 avss cparasitic c=60f
xwhib7 hib7 avss cparasitic c=60f
xwlo7 lo7 avss cparasitic c=60f
xwlob7 lob7 avss cparasitic c=60f
xwhi8 hi8 avss cparasitic c=60f
xwhib8 hib8 avss cparasitic c=60f
xwlo8 lo8 avss cparasitic c=60f
xwlob8 lob8 avss cparasitic c=60f
.ends modulator

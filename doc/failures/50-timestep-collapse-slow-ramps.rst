Timestep collapse behind slow RC ramps
======================================

At reltol 1e-3 (gear, trtol 7 or 3) every bench that ran the old clock generator with a comparator stopped with "Timestep too small, trouble with node avdd" about 10 ns after a CLK edge (note 44), which is why the options carried reltol 1e-4 and trtol 3.
The clock generator alone passed at reltol 1e-3, and so did its eight DAC drivers with the comparators replaced by sources; one comparator and one DAC driver beside it were enough to stop it at 988 ns.

The smallest deck that still stops is below: the g2 ramp of the old clock generator (43 kohm into 200 fF), the two inverters behind it, the CMP pre-driver and driver with 150 fF of wire, and one StrongARM (the schematic of cells/strongarm.sch) on the same AVDD.
While the ramp is slow the step grows to about 2 ns; then the ramp crosses the first inverter's threshold, and the whole chain, the CMP fall and the comparator's precharge all happen inside one step.
Newton fails there, and it keeps failing as the step is cut by 8 down to 6e-21 s.

.. code-block:: spice

   * Smallest collapse: a slow RC ramp ends one comparator's evaluation through four inverters
   .param period=976.5625n
   vavdd avdds 0 {vdd}
   ravdd avdds avdd 1
   * 43 kohm into 200 fF (tau 8.6 ns) from a step 20 ns into each period, as g2 of the old clkgen
   vst st 0 pulse({vdd} 0 20n 0.5n 0.5n {period/2} {period})
   r1 st g 43k
   c1 g 0 200f
   * the inverter pair behind g2 (2u/1u), then a pre-driver and the 20u/10u CMP driver with its wire
   xp1 gb g avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
   xn1 gb g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
   xp2 f gb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
   xn2 f gb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
   xp3 e f avdd avdd sg13_hv_pmos w=5u l=0.45u ng=1
   xn3 e f 0 0 sg13_hv_nmos w=2.5u l=0.45u ng=1
   xp4 cmp e avdd avdd sg13_hv_pmos w=20u l=0.45u ng=4
   xn4 cmp e 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
   cw cmp 0 150f
   * one StrongARM, 10 mV overdrive, decided while cmp is high
   vip inp 0 1.66
   vin inn 0 1.64
   vrp refp 0 1.65
   vrn refn 0 1.65
   xc1 inp inn refp refn cmp q1 qb1 avdd 0 strongarm
   .tran 1n 3u 0 5n
   .control
   run
   rusage all
   meas tran tend find time at=3u
   print tend
   .endc
   .end

=========================================================== ==================================
Options and change (signoff sim, tt)                         Result over 3 us
=========================================================== ==================================
gear, reltol 1e-3, trtol 7                                   stops at 1.004 us (second ramp)
gear, reltol 1e-3, trtol 3                                   stops at 26.8 ns (first ramp)
gear, reltol 1e-4, trtol 3 (the old options)                 runs: 1,621 points, 403 rejected
gear, maxord 1, reltol 1e-3                                  runs: 1,790 points, 945 rejected
r1 = 43 ohm, a sharp edge in place of the ramp, reltol 1e-3  runs: 931 points, 105 rejected
=========================================================== ==================================

In direct runs of the same deck at reltol 1e-3 it also ran with the comparator clock taken from a source (the ramp chain still there, loaded by 300 fF), with trapezoidal integration, and with tau cut to 0.86 ns; it stopped with a 100 pF decoupling capacitor on AVDD.
The outcome is not monotonic in tau (40 fF and 100 fF ran, 60 fF stopped), since it depends on where a large step lands on the fast edge.
It also ran with 1 Mohm from the comparator's latch stack nodes lq and lqb to AVDD: those nodes sit between two off pmos devices and float about 0.12 V above AVDD (3.42 V at tt), and the delay-line NOR stages of a first cut of the new clock generator showed the same thing (ms21 to ms211 at 3.42 V just before a stop at 31.25 us).
So the slow ramp sets up the large step, and high-impedance stack nodes are where Newton cannot settle; neither alone was seen to stop a run.

A first cut of the new clock generator (delay lines of 1 to 3 ns inverter stages, NAND gates, no pmos stack) still stopped the int2 bench at reltol 1e-3 (4.408 us, the last delay stage ramping into the NAND that starts phase 2).
Ten runs of that bench with the CLK edge moved by 0 to 117 ps in 13 ps steps, to 6.5 us:

============================================================================= ==========
Stack nodes                                                                    Stopped
============================================================================= ==========
as drawn (nmos stack nodes of the NANDs, the RST latches and the DAC drivers)  4 of 10
1 Mohm from the comparator's lq and lqb to AVDD only                           3 of 10
1 Mohm on every stack node, the comparator's included                          0 of 10
a 0.5u pmos keeper on every stack node of the clock generator and DAC driver   0 of 10
as drawn, with abstol 1e-10 and vntol 1e-5 in the options                      0 of 10
============================================================================= ==========

With the keepers in, the quantizer bench still stopped at ss_hot (5.88 us, the delay line's last stage, about 3 ns an edge into 14.5 um square caps, ramping into the NAND that starts phase 1).
Six runs at ss_hot to 9 clocks, the CLK edge moved by 0 to 65 ps: seven stages of 14.5 um square caps stopped 2 of 6, the same with abstol 1e-10 and vntol 1e-5 2 of 6, the same with 1 Mohm from the comparator's lq and lqb to AVDD 6 of 6, and eleven stages of 10.5 um square caps (about 1 ns an edge) none.
But eleven stages stopped the whole modulator's power-up (fixture deck to 1.5 us, AVDD at about 1.1 V, both delay lines creeping) in 3 of 6 such runs, 1 of 6 with 60 pF of cap_cmim on AVDD, and seven stages in none.
Nine stages of 12.2 um square caps stopped neither the quantizer bench at ss_hot nor the power-up (0 of 6 each); a five-stage line with 21 um caps had stopped the whole modulator at 15.64 us.

The clock generator now has no slow ramp and no node that can float: its delay lines are nine inverter stages of about 1.2 ns that a set device presets while the phase is active, its gates are NANDs, and each nmos stack node has a 0.5u pmos keeper gated like the device below it, so that it sits at AVDD or at AVSS (cells/clkgen.sch); the DAC driver's NAND3 stacks have the same keepers (cells/dacdrv.sch).
CMP is held low through RST and first rises at the first fall of PH1 after it, so that the comparators do not regenerate slowly while AVDD comes up (they had stopped a run at 564 ns, AVDD at 1.86 V), nor evaluate in the gap after the release and get cut off by the precharge (three runs had stopped there, 14 to 16 ns after the release).
The comparator's lq and lqb nodes still float (cells/strongarm.sch, another worker's cell), so a run can still meet this; the options stay at reltol 1e-3 without trtol, and abstol and vntol are left at their defaults.

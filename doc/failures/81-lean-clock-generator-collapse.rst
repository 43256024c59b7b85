Time step collapse behind the lean clock generator's single-stage delays
========================================================================

A clock generator of 70 MOS, with no rppd or cap_cmim, was drawn up to cut the bursts an edge to three.
Each delay was one slow stage, a 0.5 um nmos of long L (8.5 and 9 um for the delayed phases, 36 and 30 um for the gaps) discharging a node into an inverter, and each phase was started by a NAND with a keeper on its stack node.
CMP came from a NAND3 of the level shifter, the phase-1 NAND and RSTB, and DACEN from the delayed phase-2 stage, so the phase start, the delayed phase start and DACEN fell into one burst.

On the clkgen bench, with its lines loaded by the switches they drive in the netlists and the quantizer in place, it met every margin at the four corners: gaps of 10.0 to 16.0 ns (7.7 at ff_cold), delayed phases 2.3 to 4.7 ns after their phase, and 10.8 to 21.0 ns from the CMP rise to DACEN.
But the quant bench at tt (``signoff sim ... quant --corner tt``) stopped with "Timestep too small, trouble with node avdd", every time at the start of phase 2, 13.6 ns after a fall of CLK, where the slow gap node crosses its receiver and the whole phase-2 start runs inside one step.

=========================================================== ==========================================
quant bench at tt, lean clock generator                      Result
=========================================================== ==========================================
old comparator and DAC driver, reltol 1e-3                   stops at 501.9 ns (first phase-2 start)
lean comparator and DAC driver, reltol 1e-3                  stops at 3.4315 us
the same with RSTB at the top of CMP's NAND3 stack           stops at 11.7 ns
the same with 100 pF of cap_cmim on the bench's AVDD         stops at 1.4784 us and 4.4081 us
reltol 1e-4, trtol 70, 100 pF on AVDD                        stops at 13.25 ns
=========================================================== ==========================================

Every stop is a slow ramp that ends a chain of fast stages inside one large step, the pattern of note 50, and no option or decoupling tried here moved it off.
The clock generator of nine-stage delay lines stayed in the modulator at that point, and the 70-MOS and three-burst budgets of the clock generator stood in ``signoff/pending``.
The next cut ends each slow stage with a regenerative receiver, so that the ramp itself turns fast before it drives the phase start (below).

On the way, the clkgen bench gained the quantizer as the real load of CMP and DACEN, and one ff_cold run stopped 2.9 ns into the transient, where the eight comparator latches came out of the operating point balanced and resolved at once.
The bench now starts them decided (``.ic`` on q1 to q8), as they are after any earlier clock in the modulator.

Regenerative receivers
----------------------

The second cut keeps one slow stage per delay and puts an nmos from each receiver output back onto its slow node.
It also presets the gap nodes at the CLK edges instead of the phase starts, takes lsp straight from CLK with an nmos whose gate is on DVDD, and builds RST from a DVDD-gated pull-down against a pmos pair that opens only from a CLK rise to the phase-1 start, so the cell has 69 MOS.
The quantizer bench now carries the modulator's fourteen AVDD decoupling capacitors, as the thresh bench does.

With a strong feedback (0.5u by 0.45u) the quantizer bench at tt still stopped, at 0.99 us without the decoupling and at 6.36 us with it.
Each time the last accepted step was about 2 ns long, and the snap, the NAND and the phase drivers all fell into the next one.
The clock generator does not stop runs on its own, though.
With its slow nmos always on, the same cell ran all 13.6 us once the quantizer was taken out of the bench, it stopped at the first phase start with only the ladder put back, and it ran through again with the ladder's rppd resistors replaced by ideal ones.
So a stop needs a large step across a phase start together with rppd devices on the AVDD that the phase start disturbs, and once Newton fails on such a step, every retry at an eighth of the step fails too, down to 6e-21 s.
itl4 = 60 did not move the stop, and a maximum step of 0.5 ns stopped at 4.41 us.

What helps is a feedback weak enough that the receiver output leaves AVSS about 4 ns before the NAND turns on.
The simulator then sees the ramp speed up and cuts its step to about 0.9 ns at the start of that rise and to about 0.2 ns where the phase drivers switch (a bench of one gap stage with its NAND and driver).
Too weak a feedback lets the receiver output creep through the NAND threshold with steps near 1 ns, and a latched comparator flipped within one of them.
A slow nmos that starts at the end of the delayed phase needs less length for the same gap, and its shorter decay in the linear region makes the approach visible sooner still.

================================================ ===================== =============================================================================
Gap stage (slow nmos, feedback)                  Quantizer bench at tt Other runs of the same bench
================================================ ===================== =============================================================================
0.5u by 55u on PHsB, 0.5u by 0.45u               stops at 6.36 us      stops at 0.99 us without the decoupling
0.5u by 40u always on, 0.5u by 15u               runs, no wrong bit    stops at 6.85 us without the decoupling and at 12.22 us with CLK 65 ps later
0.5u by 28u always on, 0.5u by 60u               runs, one wrong bit   comparator 6 flipped at 10.266 us within one 0.31 ns step
0.5u by 20u on PHsDB, 0.5u by 60u (the cell now) runs, no wrong bit    runs with CLK 13, 39 and 65 ps later, stops at 4.41 us without the decoupling
================================================ ===================== =============================================================================

The gate of a long nmos is a hazard of its own.
When it switches, the quasi-static model puts the channel charge on the drain at once, and a 0.5u by 55u device pulled its slow node down by 2.8 V, past the receiver threshold, for about 0.1 ns inside a phase start.
The 0.5u by 20u device of the present cell lifts its node at most 0.9 V above AVDD (ss_cold), at the end of the delayed phase, where the step is short anyway.

The present cell meets every clock generator row at the four corners: gaps of 7.6 to 15.4 ns and delayed phases 2.3 to 4.5 ns after their phase, with edges of 1.0 ns at most.
Its margin against a collapsed step is thin, since the quantizer bench still stops without the decoupling.

In the whole modulator, with its 1.4 nF on AVDD, the three tt parts of ``make typ`` (``signoff sim ... modulator --corner tt -D modulator_corners=tt``) ran 272 clocks each.
The zero and +0.8 FS parts ran through, and the -0.8 FS part stopped at 256.85 us ("trouble with node avdd") and ran through on the part script's rerun with trtol 3.
They read 0.061 % FS against 0.5, 1.812 mW and a y1 peak of 47.7 mV, at 358 to 367 accepted points a clock for the parts that needed no rerun, against 457 to 462 with the nine-stage delay lines.
The cost bench counts 622 MOS, 360 accepted points and 1.09 million device evaluations a clock (design review, CPU record), so the cell is in the modulator now.

The block benches did not hold with it, though.
In the next clean-clone CI the int2 bench stopped at ss_hot (5.878 us) and the thresh bench at ss_cold (13.69 us), both on a collapsed step with "trouble with node avdd", the thresh bench with the 1.4 nF on its AVDD.
Both benches had met every corner with the nine-stage delay lines in the CI before, so the cell of nine-stage delay lines is back in the modulator, and the 70-MOS budget and the cost rows stand in ``signoff/pending`` with this cell's figures as the best of three attempts.

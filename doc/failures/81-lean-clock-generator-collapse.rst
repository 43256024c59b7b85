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
The clock generator of nine-stage delay lines stays in the modulator, and the lean cell is not in it, so the 70-MOS and three-burst budgets of the clock generator stand in ``signoff/pending``.
A next cut should end each slow stage with a regenerative receiver, so that the ramp itself turns fast before it drives the phase start.

On the way, the clkgen bench gained the quantizer as the real load of CMP and DACEN, and one ff_cold run stopped 2.9 ns into the transient, where the eight comparator latches came out of the operating point balanced and resolved at once.
The bench now starts them decided (``.ic`` on q1 to q8), as they are after any earlier clock in the modulator.

Whole-modulator cost still above 4 CPU-seconds a clock
======================================================

The target after the clock generator's rework was at most 4 CPU-seconds a clock at tt (aim 2), so that CI can run the whole-modulator parts.
The deck: benches/fixture.spice with a 16-clock RST preroll from power-up, then 26 clocks at zero input, the modulator bench's tran line (10 ns maximum step, KLU), figures from ngspice's rusage all; "after the preroll" is the 42-clock run less a 16-clock run of the same deck.

Three attempts, each with reltol 1e-3 and no trtol (the first cut ran at reltol 1e-4 and trtol 3):

1. Delay lines of seven inverter stages that a set device presets, NAND gates with keepers on their stack nodes, CMP held low through RST, DACEN made once, a cross-coupled NAND3 DAC driver, wire loads once, 55 fF code loads, logic noise on a period/24 grid.
2. The DAC driver gating the enable by the bit and the complement of the other bit, and a comparator enable latch so that CMP first rises at the first PH1 fall after RST.
3. Nine delay stages of about 1.2 ns rather than seven of about 1.6 ns, which the collapse runs of note 50 asked for.

Each cut the time points a clock from 1,970 to about 700 (540 to 550 accepted, 155 to 160 rejected) at 3.5 iterations a point, so the iterations a clock fell from 6,660 to about 2,450.
At the 3.1 ms an iteration of the first record that is 7.6 CPU-seconds a clock; measured here, with other sessions' simulations on the same machine, an iteration took 3.4 to 7.4 ms and a clock 8.2 to 17.6 CPU-seconds.

With ideal phase sources at the clock generator's tt timing in its place (no clock generator devices), the same deck took 486 accepted and 56 rejected points a clock at 3.1 iterations a point, about 1,680 iterations or 5.4 CPU-seconds a clock: no clock generator gets the whole modulator under 4 CPU-seconds a clock on this bench.
Of the about 550 accepted points a clock, about 200 fall in the 40 ns after each CLK edge (about 180 with ideal phases) and about 160 in the rest of the period, where the 10 ns maximum step alone asks for 90; a 50 ns maximum step took 10 % off.
The clock generator's own share is about 100 rejected points a clock (the fast edges that follow its delay lines), 0.4 iterations a point and its 168 devices.

reltol 1e-3 stays: on a 256-clock part at +0.8 FS from the fixture (16-clock preroll, the circuit of the first attempt), the sinc2-weighted means were +0.800130 at reltol 1e-3 and +0.800115 at reltol 1e-4, 0.0015 % FS apart against the 0.01 % FS allowed; reltol 1e-4 took 1,128 accepted and 387 rejected points a clock.

Design review
=============

The plan was reviewed once before any design work, against the requirements
and the specification's limits. Each finding below names its failing case and
the fix that went into the plan. The last two columns say which test or run
covers it now and where it stands. Figures are from the schematic unless a
row says otherwise, and each names the bench and corner that made it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Failing case
     - Fix
     - Severity
     - Test or run
     - State
   * - 1
     - Cy2s wired like the other branches gives x + 2 u1 - I u1, the NTF
       poles move to z = +-1.41 and x = 0.01 saturates v within 15 clocks.
     - Cy2s is cross-coupled, and one polarity table serves the netlists
       and the model.
     - serious
     - int2 bench with the project rows int2_direct (-84 to -76 mV) and
       int2_step (-42 to -38 mV); a model test of the impulse response of
       v to e (1, -2, 1).
     - Transistor half met: +10 mV on y1 gives -79.1 to -79.3 mV at once
       and a further -38.9 to -39.4 mV in each phase 2 over the four
       corners (int2, sign-off run). The model half waits for the model.
   * - 2
     - Cs and the DAC step from VCMI to the virtual ground each cycle, so an
       error at OTA1's input reaches the input doubled; at a 60 dB PSRR a
       20 mV ripple gives -61.9 dBFS.
     - OTA1 targets of 68 dB PSRR, 1.5 uV rms flicker and 0.5 mV offset
       sigma at its own input; the model injects OTA1 errors with gain 2.
     - serious
     - A model test (1 mV of OTA1 offset moves the mean code by 4.0 % FS)
       and the spur row at the worst psrr1 seed.
     - Open. Both tests belong to the model, which is not built.
   * - 3
     - At 60 deg the pole pair needs 8.35 tau, and at ss_hot the load is
       8.2 pF, so an OTA that meets every block budget settles in about
       172 ns.
     - OTA1 designed for 70 deg in phase 2 and tau <= 16 ns with the ss_hot
       capacitors (gm >= 1.5 mS).
     - serious
     - loop1 and settle at ss_hot on the same netlist.
     - Stability met, settling missed. At ss_hot pm_deg is 101.4 deg beside
       t_settle_ns 311.1 ns (loop1 and settle on the same netlist). The
       first integrator reaches 0.03 % within 160 ns, and is then pulled
       back through Cy2d by the second integrator's virtual ground; the
       switch RC in series with Cs and the DAC slows it as well (failure
       notes 11 and 13). The settling row is pending.
   * - 4
     - 2 ns noise steps and 12 us per device per time point would make a
       256-clock run take 20 to 30 minutes.
     - 10 ns maximum step, saved nodes only, logic noise on a 40 ns grid,
       a budget of 6 CPU-minutes per 256 clocks.
     - serious
     - The first whole-modulator run at tt, timed with its time points,
       and the wall time of CI.
     - Missed by about 20 times: 29 CPU-seconds a clock at tt against 1.4
       (CPU record below). The whole-modulator benches are kept out of the
       sign-off run, whose wall time in CI is 271 s.
   * - 5
     - A bias that never starts reaches 90 % of its final (leakage) current
       at once, and a working one on a 1 ms ramp reads 500 us or less than
       zero.
     - t0 and t90 defined on the ramp, the dead-bias check against the
       forced operating point, and a brown-out run.
     - serious
     - The [[fault]] tests/faults/open_startup.patch opens the start-up
       device and must fail the startup row.
     - Met. With the fault the startup row reads 56.2 us at tt, 38.8 us at
       ff_cold and the run length at ss_cold (startup). At ss_hot the core
       starts by itself in 19.6 us, inside the row.
   * - 6
     - Without a defined reset the CMFB needs about 30 clocks from a rail,
       and u1 near 5 for 20 clocks moves the sinc2 mean by 0.6 % FS.
     - RST also holds the CMFB capacitors at their targets and the DAC
       driver off, is released on a CLK rise, and benches hold it 16 clocks.
     - serious
     - At ss_cold and ff_cold, a run started from the operating point
       against one with the RST preroll, within 0.02 % FS.
     - Open. RST does all of the above in the schematics, but the two pairs
       of runs (+0.4 FS, about 9 CPU-hours) were stopped unfinished, so
       there is no figure yet.
   * - 7
     - Taking the offset as the mean of the +-0.8 FS runs cancels a bow: with
       a x^2 and a = 0.01 the figure reads 0.00 % where a zero run shows
       0.64 % FS.
     - A zero run in the modulator bench, and error = the larger deviation
       after m0.
     - moderate
     - A pytest case of the measurement with a = 0.01.
     - Met: the case reads 0.64 % FS (tests/test_codes.py).
   * - 8
     - With 3 uV of flicker at OTA1 and DAC mismatch left out, the noise
       budget came to 65.7 to 66.2 dB.
     - Flicker target 1.5 uV rms at OTA1, thermal and DAC-mismatch lines
       added; budget 5.55e-11 V2, 67.5 dB.
     - serious
     - OTA1 .noise integrated from 8 Hz to 2 kHz at ss_hot and ss_cold; the
       sndr row over four corners and five seeds; a model test with a known
       noise density at OTA1's input.
     - OTA1 half met: 1.327 uV rms at ss_hot and 1.096 uV rms at ss_cold
       against 1.5 uV (noise1). The sndr row and the model test wait for
       the model.
   * - 9
     - In phase 1 the feedback factor is about 0.9 and the load 3.4 pF, so a
       second pole placed for 70 deg in phase 2 leaves about 36 deg.
     - loop1 also reports the phase-1 margin, held to 45 deg.
     - moderate
     - The project row ota1_pm1 (loop1.pm1_deg >= 45 deg).
     - Met: pm1_deg is 81.7 deg at ss_hot and 81.2 deg at ff_cold, and
       81.1 to 81.7 deg over the four corners (loop1).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - State
   * - 1
     - In the brown-out run the bias is already on before the dip, so t90 -
       t0 is negative and reads 0 us. A bias that needs 300 us to restart,
       or one that ends at 55 % of its current, passes.
     - Each run is timed from AVDD's last rise through 0.9 vdd until both
       bias currents enter and stay within 10 % of the forced operating
       point, and a run that never gets there reads its own length.
     - Fixed in the startup bench. The working bias reads at most 0.1 us
       at every corner. A 0.3 V dip was added beside the 1.0 V one, because
       the core keeps 1.1 to 2.1 uA at 1.0 V and that dip never turns it off.

CPU record
----------

The whole modulator holds 704 MOS devices, 48 rppd resistors and 96
cap_cmim capacitors. Its first runs at tt used the modulator bench's deck
(logic noise on the 40 ns grid, 10 ns maximum step, saved nodes only, KLU) and
were timed with ngspice's own count of time points and CPU time.

============================================ ========== =========== ============= =====================
Run at tt (schematic)                        Clocks     Time points CPU seconds   CPU per clock
============================================ ========== =========== ============= =====================
plan budget                                  256        46,000      360           1.4 s
zero input, trtol 5                          14         17,227      326           23 s
+0.8 FS, trtol 5                             46         57,756      1,107         24 s
-0.8 FS, trtol 5                             46         58,118      1,078         23 s
zero input, trtol 3, bench part              296.5      436,613     8,459         29 s
+0.8 FS, trtol 3, bench part                 296.5      434,974     8,561         29 s
-0.8 FS, trtol 3, bench part                 296.5      434,689     8,463         29 s
============================================ ========== =========== ============= =====================

The last three rows are the modulator bench's deck split into its three parts,
each with its own 16-clock RST preroll, run side by side; they gave the
whole-modulator figures in the README (error 0.005 % FS, 43.2 mV swing,
1.66 mW). Both of the plan's factors are off. A clock takes 1,250 to 1,470
time points rather than 180, because each edge of CLK sets off about 30 ns of edges in the
clock generator, the comparators, the DAC drivers and the switches, and about
four fifths of all points fall within 40 ns after a CLK edge. Each point costs about
19 ms rather than 8, and more than half of that is the evaluation of the PSP
model (perf, zero-input run). The default sparse solver is slower than KLU
here (the 14-clock run had used 387 CPU-seconds with it and was stopped
unfinished), so the long decks ask for KLU. The 840 clocks of
the modulator bench therefore take about 7 CPU-hours against the 20
CPU-minutes of the budget, and the cmshift bench with its five seeds about
22 CPU-hours more. Neither fits the sign-off run, so both live in
``signoff/long.toml`` and their rows stand in ``signoff/pending``.

The sign-off run without them took 271 s of wall time and 23.4 CPU-minutes in
a clean clone (``.ci/run`` with an empty HOME, while three of the eight cores
ran the long simulations above).

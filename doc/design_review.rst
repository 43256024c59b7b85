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
     - Transistor half met: +10 mV on y1 gives -78.0 to -78.9 mV at once
       and a further -38.7 to -40.1 mV in each later clock over the four
       corners (int2, ``signoff sim`` at each corner, schematic). Model
       half met: the impulse response of v to e reads 1, -2, 1, and with
       Cy2s wired straight it does not
       (tests/test_model.py, the first two cases); the model bench reads
       direct2 = 1.974 and integral2 = 0.980 from the transistors at tt.
       The circuit fault, tests/faults/cy2s_straight.patch, wires Cy2s
       straight in the second integrator's netlist and is aimed at the
       project row sndr_nominal, one model run at tt without mismatch
       (70.43 dB on this circuit, ``signoff sim ... model_nominal --corner
       tt``), so CI's sign-off runs it: in a patched copy the model bench
       read integral2 = -0.989 from the transistors and sndr -19.2 dB at tt
       without mismatch (``signoff sim ... model --corner tt --samples 0``).
   * - 2
     - Cs and the DAC step from VCMI to the virtual ground each cycle, so an
       error at OTA1's input reaches the input doubled; at a 60 dB PSRR a
       20 mV ripple gives -61.9 dBFS.
     - OTA1 targets of 68 dB PSRR, 1.5 uV rms flicker and 0.5 mV offset
       sigma at its own input; the model injects OTA1 errors with gain 2.
     - serious
     - A model test (1 mV of OTA1 offset moves the mean code by 4.0 % FS)
       and the spur row at the worst psrr1 seed.
     - Model test met: 1 mV of OTA1 offset moves the sinc2 mean by
       4.0 % FS (tests/test_model.py). The spur row is met at -115.3 dBFS
       at the worst of four corners and five seeds (ss_hot, sample 1; model
       bench, ``signoff sim ... model --corner C --samples 5`` at each
       corner), with OTA1's PSRR through the bias cell at each seed.
   * - 3
     - At 60 deg the pole pair needs 8.35 tau, and at ss_hot the load is
       8.2 pF, so an OTA that meets every block budget settles in about
       172 ns.
     - OTA1 designed for 70 deg in phase 2 and tau <= 16 ns with the ss_hot
       capacitors (gm >= 1.5 mS).
     - serious
     - loop1 and settle at ss_hot on the same netlist.
     - Met. At ss_hot pm_deg is 87.6 deg beside t_settle_ns 134.2 ns
       (loop1 and settle, ``signoff sim`` at ss_hot, both on the extracted
       first integrator with the other cells' schematics, settle fed from
       the bias cell). The first cut
       had read 101.4 deg beside 311.1 ns; review finding R1 below says
       what changed.
   * - 4
     - 2 ns noise steps and 12 us per device per time point would make a
       256-clock run take 20 to 30 minutes.
     - 10 ns maximum step, saved nodes only, logic noise on a 40 ns grid,
       a budget of 6 CPU-minutes per 256 clocks.
     - serious
     - The first whole-modulator run at tt, timed with its time points,
       and the wall time of CI.
     - Missed: the best of three recorded attempts costs 8.2 CPU-seconds
       a clock at tt against 1.4 on the schematic core, and 14.6 on the
       drawn core with its fingers merged on a loaded machine (CPU record
       below). The whole-modulator parts run outside the sign-off run;
       CI's wall time is in the README.
   * - 5
     - A bias that never starts reaches 90 % of its final (leakage) current
       at once, and a working one on a 1 ms ramp reads 500 us or less than
       zero.
     - t0 and t90 defined on the ramp, the dead-bias check against the
       forced operating point, and a brown-out run.
     - serious
     - The [[fault]] tests/faults/open_startup.patch opens the start-up
       device and must fail the startup row.
     - Met. The startup row reads 0 to 1.2 us over the four corners, and
       with the fault 1060 us, the run length, at every corner (startup,
       ``signoff sim`` at each corner, schematic; note 66).
   * - 6
     - Without a defined reset the CMFB needs about 30 clocks from a rail,
       and u1 near 5 for 20 clocks moves the sinc2 mean by 0.6 % FS.
     - RST also holds the CMFB capacitors at their targets and the DAC
       driver off, is released on a CLK rise, and benches hold it 16 clocks.
     - serious
     - At ss_cold and ff_cold, a run started from the operating point
       against one with the RST preroll, within 0.02 % FS.
     - Met at both corners: the +0.4 FS run released one clock after the
       operating point in reset read +0.400209 against
       +0.400239 after the 16-clock preroll at ss_cold (0.0030 % FS), and
       +0.400285 against +0.400300 at ff_cold (0.0015 % FS) (the preroll
       bench, ``signoff sim ... preroll --corner ss_cold`` and ``--corner
       ff_cold``, drawn core, fingers merged). Two changes got there. In
       reset OTA1 sank its common-mode current error (3.5 uA at ss_cold)
       into VCMI's 116 kohm divider, which put VCMI at 0.69 V against
       1.09 V and left it recovering for about 25 clocks after the release,
       so the bias cell now switches in a divider of a fiftieth of the
       resistance while RST is high. And the direct part had started from
       an operating point without reset, the state this finding's hold
       exists to avoid, so it now takes the operating point in reset like
       every other part (failure note 71). The earlier runs read 0.297 %
       FS at ss_cold and 0.0045 % FS at ff_cold.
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
     - OTA1 half met: 1.422 uV rms at ss_hot and 1.152 uV rms at ss_cold
       against 1.5 uV (noise1 on the bias cell, ``signoff sim`` at each
       corner, schematic). Model half: a known white density at OTA1's
       input gives its in-band power within 10 % (tests/test_model.py), and the sndr row is met at
       69.60 dB at the worst of four corners and five seeds (ss_hot,
       sample 3; model bench, ``signoff sim ... model --corner C --samples
       5`` at each corner, noise an estimate from .noise).
   * - 9
     - In phase 1 the feedback factor is about 0.9 and the load 3.4 pF, so a
       second pole placed for 70 deg in phase 2 leaves about 36 deg.
     - loop1 also reports the phase-1 margin, held to 45 deg.
     - moderate
     - The project row ota1_pm1 (loop1.pm1_deg >= 45 deg).
     - Met: pm1_deg is 77.9 to 79.4 deg over the four corners (loop1,
       ``signoff sim`` at each corner, extracted first integrator).

Findings on the first whole circuit
-----------------------------------

The first cut that ran at typical was reviewed by reading and hand
calculation, and its simulation cost was measured. The fixes and the runs
that cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Failing case
     - Fix
     - Severity
     - Test or run
     - State
   * - R1
     - Settling misses because OTA2 slews: its output branches carry about
       1.9 uA a side and its sinks are below its tail, so the kick through
       Cy2d at each PH2 saturates it, and its virtual ground pulls y1
       through Cy2d; t_settle was 269 to 313 ns against 150.
     - Cy2d's vg2 plate joins only while PH1D is high, so y1 sees no moving
       virtual ground in phase 2 (notes 17 and 22); sinks at least the
       whole tail in both OTAs (notes 14 and 21); wider top-plate switches
       (note 11).
     - serious
     - The settling row at every corner (settle, the second integrator
       attached as in the modulator); int2_direct and int2_step.
     - Met: 100.9 ns at tt, 134.2 at ss_hot, 119.4 at ss_cold and 78.1 at
       ff_cold (settle, ``signoff sim`` at each corner, extracted first
       integrator, both OTA currents and VCMI from the bias cell; note 68). int2_direct (-78.9 to -78.0 mV) and int2_step (-40.1 to -38.7 mV) stay met at every corner (int2, ``signoff sim``, schematic).
   * - R2
     - Quantizer thresholds move with kickback onto the 41 kohm ladder taps:
       2 to 3 of 14 decisions wrong 5 mV from a threshold, 27 mV at
       ff_cold (note 43).
     - Each comparator has a preamplifier ahead of its latch, with one y2
       line and one tap on each of its pairs, so the latch's kick no longer
       reaches the taps.
     - serious
     - The project row thresholds (thresh: the second integrator drives y2,
       the previous code one LSB below or far away), at most 5 mV.
     - Met: 0.55 mV at tt, 1.98 at ss_hot (thresh, ``signoff sim`` at tt and
       ss_hot), 0.76 at ss_cold and 1.61 at ff_cold (thresh, earlier
       ``signoff sim`` runs of the same circuit); all schematic.
   * - R3
     - The loop benches copied int1 and int2 and ended Cy2d on an ideal
       source, so netlist edits never reached the stability rows.
     - loop1 and loop2 include ``netlist/int1.spice`` and
       ``netlist/int2.spice`` through one fixture, benches/loops.spice, and
       break the loop in the bench at the CMFB inputs (note 15); nodesets
       for the slow corners (note 65).
     - serious
     - loop1 and loop2 at every corner.
     - Met at every corner: ota1_pm 83.9 to 87.6 deg, ota1_cm_pm 88.4 to
       90.5, ota1_pm1 77.9 to 79.4, ota2_pm 91.3 to 95.8, ota2_cm_pm 110.3
       to 113.3 (``signoff sim`` at each corner, extracted first
       integrator).
   * - R4
     - The whole modulator cost 25 to 29 CPU-seconds a clock, and at
       reltol 1e-3 the step collapsed in the first clocks, so no
       whole-modulator row fitted the sign-off run.
     - Causes found and removed in the circuit (notes 50 and 53): slow RC
       ramps and floating stack nodes in the clock generator and the DAC
       driver, and the device models' capacitance-free internal nodes;
       reltol 1e-3 kept against 1e-4 on a 256-clock part; fewer separately
       timed transitions; parts side by side.
     - serious
     - A 256-clock part at tt timed with rusage, at most 4 CPU-seconds a
       clock; the modulator and cmshift benches in the sign-off run.
     - Cost missed after three recorded attempts (8.2 CPU-seconds a clock at
       best on the schematic core); the drawn core took it to about 30, and
       merging its parallel fingers in the whole-modulator benches brought it
       to 14.6 on a loaded machine (CPU record below, notes 67 and 69). The
       +0.8 FS part at tt still stops at clock 178 on a collapsed step
       (note 77). The modulator and cmshift benches are command benches of
       the sign-off configuration, but its run holds none of their parts;
       ``make typ``, ``make corners`` and ``make mc`` run them, and their
       rows stand pending.
   * - R5
     - psrr1 fed OTA1 from an ideal bias and VCMI, so it could not fail for
       the supply path that matters (122 dB).
     - psrr1 drives the drawn first integrator whole from the real bias
       cell, with the AC on AVDD of both (note 16).
     - serious
     - The psrr row at the worst of its 30 seeds.
     - Met at tt: 115.6 dB at the worst of 30 seeds (sample 10), with
       86.0 dB of DC gain and 0.17 mV offset sigma (psrr1, ``signoff sim``
       at tt, extracted first integrator, bias cell with its gate-line
       capacitors). The other corners run in the sign-off.
   * - R6
     - Phase wire loads counted twice; OTA1's sinks below its tail;
       phase-1 beta about 0.6; the decks behind the README's whole-modulator
       figures not in the repository; "Blocks and ports" out of date.
     - Each wire load in one place (the phase loads at the modulator level,
       the first integrator's from its extraction); sinks at least the tail
       in both OTAs; the modulator bench itself makes the figures
       (scripts/parts.py); "Blocks and ports" mended.
     - moderate
     - The clkgen bench with the real phase loads; the preroll check at
       ss_cold and ff_cold.
     - Fixed in the netlists and the docs; the preroll check is finding 6
       above.

Findings on the drawn and modelled circuit
------------------------------------------

The drawn and modelled circuit was reviewed once more, with the whole
modulator's parts timed and their stops traced. The fixes and the runs that
cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Failing case
     - Fix
     - Severity
     - Test or run
     - State
   * - R7
     - In reset both OTAs' CMFB was cut off and the outputs tied to VCMI,
       so the bias cell's reset divider held VCMI and drew about 1.1 mW at
       3.3 V for as long as RST was high.
     - The switched-capacitor CMFB keeps running in reset while MS9 and the
       reset switches hold the differential; a small reset amplifier per
       OTA gives the common mode its DC level (note 89); the divider is
       gone.
     - moderate
     - The reset current from a transient; loop1 and loop2; the preroll
       check at ss_cold and ff_cold.
     - Fixed: 519.7 uA from AVDD while RST is high at tt (settle bench,
       without the clock generator), where the divider alone drew 330 uA;
       y1's common mode 1.216 V against VCMI 1.201 V at the end of reset.
       loop1 and loop2 meet at the four corners with keepers on the
       reset amplifiers' idle nodes (note 95). The preroll check at ss_cold
       read 0.0076 % FS against 0.02 (``signoff sim ... preroll --corner
       ss_cold``, before the clock generator of 69 MOS); ff_cold has not
       run on this circuit.
   * - R8
     - The power row had 3 % margin: 1.935 mW against 2.0 at tt, OTA1 at
       407 uA against its 350 uA target.
     - OTA1's sources and sinks and OTA2's currents trimmed so that the
       sinks carry exactly the whole tail (note 90).
     - moderate
     - Power from the modulator bench at tt.
     - Met: 1.829 mW at tt, the highest of the three parts (``signoff sim
       ... modulator --corner tt -D modulator_corners=tt``, extracted core);
       OTA1 386.6 uA (noise1). Settling 99.2 to 138.8 ns on the drawn core,
       flicker 1.409 uV rms at ss_hot, psrr1 118.6 dB at tt.
   * - R9
     - Whole-modulator parts stopped deterministically on a collapsed step
       at the phase-1 start ("trouble with node avdd"), with AVDD undecoupled
       behind the fixture's 1 ohm.
     - 1.4 nF of cap_cmim on AVDD in the modulator, sized from the
       phase-start burst; a part that stops is rerun once with the next
       fallback and says so (note 94).
     - serious
     - The three tt parts, the +0.8 FS part at ss_hot and one cmshift part
       to 272 clocks.
     - Partly: with the nine-stage clock generator the three tt parts and
       the zero and -0.8 FS parts at ss_hot ran through 272 clocks with no
       rerun, AVDD dip 6.09 mV at tt, and the +0.8 FS part at ss_hot, which
       stopped at 233.42 us, ran through with reltol 1e-4 and trtol 70
       (note 94). With a clock generator of 69 MOS, since taken out, the
       -0.8 FS part at tt stopped at 256.85 us and ran through on its trtol 3
       rerun (note 81).
       The cmshift part and the rest of the tight-Newton set have not run.
   * - R10
     - CI cannot hold the whole-modulator rows: about 2.3 million device
       evaluations a clock, 390 of 551 points a clock in the bursts at the
       CLK edges.
     - A comparator of 25 MOS and a DAC driver of 12; the fingers merged
       whatever their source and drain order; the logic noise on a
       twelfth-period grid with a 40 ns maximum step. A clock generator of
       69 MOS with one slow stage per delay, each ended by a regenerative
       receiver, was tried and taken out again (note 81).
     - serious
     - The cost bench's rows (points, MOS, evaluations a clock at tt).
     - Missed after three recorded attempts: about 460 accepted points a
       clock, about 722 MOS and 1.63 million evaluations a clock with the
       nine-stage clock generator in the design. The best attempt, the clock
       generator of 69 MOS, read 359.7 points, 622 MOS and 1.09 million, but
       stopped the int2 and thresh benches in CI (CPU record, note 81).
   * - R11
     - The agreement was taken on a fourth part, and the model lacks a
       cubic term on each integrator.
     - The modulator bench prints the agreement of its own parts; a cubic
       term per integrator.
     - moderate
     - The agreement row at every corner; a pytest with a known third
       harmonic.
     - Open: the modulator bench does not print the agreement yet, and the
       row stands in ``signoff/pending``.
   * - R12
     - The clock generator's bench had no row, and the model fault ran
       only at a release.
     - Rows on the clkgen bench's gaps, delayed phases and decision window
       at every corner, with the real phase loads; the model fault aimed at
       a one-run row of the model bench at tt without mismatch.
     - moderate
     - Both in CI's sign-off run.
     - Fixed: gaps 6.9 to 16.2 ns, delayed phases 2.9 to 4.3 ns and 10.1
       to 21.0 ns to decide over the four corners (clkgen, ``signoff sim``
       at each corner, schematic); sndr_nominal 70.46 dB at tt
       (model_nominal in CI), and the planted fault failed it in that CI.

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

Each row is one whole-modulator run at tt, timed with ngspice's own count
(``rusage all``): accepted and rejected time points a clock, Newton
iterations a point, CPU time an iteration and CPU-seconds a clock of the
transient. The first rows are the first cut's; the review asked for at most 4
CPU-seconds a clock (aim 2) against the plan's 1.4.

================================================ ========= ========= ========= ======== ===========
Run at tt                                        Accepted  Rejected  Iter./pt  ms/iter. CPU-s/clock
================================================ ========= ========= ========= ======== ===========
plan budget                                      180       --        --        --       1.4
first cut, reltol 1e-4, trtol 3 (26 clocks)      1,434     536       3.38      3.84     25.5
attempt 1: clock generator reworked, reltol 1e-3 540       155       3.52      3.37     8.2
attempt 2: DAC driver gating, comparator enable  539       158       3.51      --       10.0
attempt 3: nine-stage delay lines                552       161       3.47      4.30     10.6
ideal phase sources, no clock generator          486       56        3.09      3.24     5.4
cshunt 1e-16 (note 53)                           560       163       --        --       --
drawn core, Magic's netlist, ten runs on 8 cores 543       152       3.35      12.9     30
drawn core, fingers merged (m), three runs on 8  551       160       3.40      3.17     7.7
drawn core, all cells merged, 256 clocks, 8 busy 559       168       3.41      5.88     14.6
with the bias cell's reset divider, 8 busy       561       169       3.42      6.21     15.5
================================================ ========= ========= ========= ======== ===========

Attempts 1 to 3 are failure note 51 (schematic first integrator, 42-clock
runs less a 16-clock run); the iteration time there ranged from 3.4 to 7.4 ms
with other simulations on the machine, so the CPU-seconds a clock are from
3.4 ms at best. The last two rows are 24-clock runs of the zero part (16
clocks of preroll and 8 after the release) on the drawn first integrator
(note 67): Magic writes each finger as a device, 1,202 in the core, and the
cost an iteration follows. Merging the parallel fingers brought it back to 7.7
CPU-seconds a clock, but broke the loop benches' operating point, so the
block benches simulate Magic's netlist and only the whole-modulator benches
merge (``scripts/parts.py``, 1,524 fingers of all cells as 529 devices). The
last row is the zero part of ``make typ`` (272 clocks, rusage) with all eight
cores busy; the -0.8 FS part read 14.9, and the same points cost 3.2 ms an
iteration on a quieter machine. Off typical, the preroll pair at ff_cold
(``signoff sim ... preroll --corner ff_cold``, 272 clocks each, six cores
busy) read 564 accepted and 166 to 167 rejected points a clock, 3.45
iterations a point, 5.67 and 5.74 ms an iteration and 14.3 and 14.5
CPU-seconds a clock. The bias cell's reset divider (13 devices more, 531
devices after the merge) leaves the points a clock as they were: the -0.8 FS
part of ``make typ`` (272 clocks, eight runs on eight cores) read 561 accepted
and 169 rejected points a clock, 3.42 iterations a point, 6.21 ms an
iteration and 15.5 CPU-seconds a clock, and the preroll pairs at ss_cold and
ff_cold (257 and 272 clocks) 563 to 568 and 166 to 169, 3.42 to 3.46, 6.21 to
6.26 ms and 15.6 to 15.8. The target of 4
CPU-seconds a clock is missed after three recorded attempts; with ideal phases
the rest of the circuit alone took 5.4, so no clock generator gets there, and
``signoff/pending`` carries it.

reltol 1e-3 stays: on a 256-clock part at +0.8 FS the sinc2-weighted means
were +0.800130 at reltol 1e-3 and +0.800115 at reltol 1e-4, 0.0015 % FS apart
against the 0.01 % FS allowed (note 51).

The modulator and cmshift benches are in the sign-off configuration, each
part a single-thread ngspice run, but at about 15 CPU-seconds a clock a part
takes over an hour, so the sign-off run holds none of them (its
``[vars]``) and ``make typ``, ``make corners`` and ``make mc`` run them. CI's
wall time is recorded in the README.

Since the cost bench (``signoff sim signoff/modulator.toml cost --corner
tt``), the record is kept by count: a zero part of 40 clocks after the
release at tt, its accepted points a clock, the MOS that ngspice evaluates
(its expanded listing), and device evaluations a clock (Newton iterations a
clock times those MOS). The bursts are the 30 ns after each CLK edge and the
quiet part the rest of the clock, read over the last 16 clocks. CPU time is
beside the counts with the number of simulations on the 8 cores, since it
moves with the machine and the counts do not.

============================================ ======== ===== ============ ====== ====== ======== ====== =========== =====
Circuit (cost bench, zero part, tt)          Accepted MOS   Evaluations  Burst  Quiet  Burst    ms     CPU-s/clock Runs
                                             /clock         /clock       points points iter.    /iter.             on 8
============================================ ======== ===== ============ ====== ====== ======== ====== =========== =====
before the lean cells, 100 pF on AVDD        458.6    868   1.95 M       386    72     92 %     4.54   10.2        5
attempt 1: comparator of 25 MOS, DAC driver  460.4    718   1.63 M       388    72     92 %     3.91   8.9         5
of 12, reset amplifiers
1.4 nF on AVDD, MAK in OTA2 (since removed)  460.5    719   1.62 M       388    72     92 %     8.46   19.1        15
attempt 2: clock generator of 70 MOS         --       --    --           --     --     --       --     --          --
attempt 3: clock generator of 69 MOS with    359.7    622   1.09 M       289    70     90 %     4.08   7.1         7 to 10
regenerative receivers, 1.4 nF on AVDD
nine-stage clock generator back, keepers     460.1    722   1.63 M       388    72     92 %     4.67   10.5        8
MAK and MDK in both OTAs (CI of 7d79b16)
============================================ ======== ===== ============ ====== ====== ======== ====== =========== =====

Without MAK (note 93) this circuit evaluates 718 MOS. Attempt 1 took 150 MOS out of the quantizer, but the points a clock stayed,
because they are the clock generator's bursts, and 92 % of the iterations
are in them. Attempt 2 stopped the quant bench on a collapsed step at each
phase-2 start and has no figure (note 81). Attempt 3 ends each slow stage of
that cell with a weak feedback device, so that its node snaps once it
crosses, and presets the gap nodes at the CLK edges (note 81, "Regenerative
receivers"). It took 96 MOS out and about 100 points a clock out of the
bursts, and met the MOS row (622 against 650), but in a clean-clone CI it
stopped the int2 bench at ss_hot and the thresh bench at ss_cold on a
collapsed step, so the nine-stage cell is back. All three rows stay missed
after three recorded attempts. Even with that cell, the bursts held 289 of
the points and 90 % of the iterations, and the next aim is the phase start,
where the NAND, the phase drivers, the switches and eight comparators follow
one another.

Whole 272-clock parts, from their rusage:

================================================== ======== ======== ========= ========= =========== =========
Part                                               Accepted Rejected Iter./pt  ms/iter.  CPU-s/clock Runs on 8
================================================== ======== ======== ========= ========= =========== =========
-0.8 FS at tt, old floor (24th-period, 10 ns step) 561      169      3.40      4.73      11.8        6 to 7
-0.8 FS at tt, new floor (12th-period, 40 ns step) 465      172      3.61      4.75      10.9        6 to 7
nine-stage clock generator, three tt parts         457-462  163-167  3.60-3.63 5.32-5.41 12.1-12.4   7 to 15
nine-stage clock generator, zero, -0.8 FS, ss_hot  443-447  160-162  3.55-3.57 5.28-5.29 11.3-11.5   7 to 15
nine-stage, +0.8 FS at ss_hot, tight Newton        448      163      3.75      6.82      15.6        8 to 16
clock generator of 69 MOS, zero and +0.8 FS at tt  358-367  114-121  3.69-3.73 4.38-4.44 7.7-8.0     7 to 10
the same, -0.8 FS at tt, rerun with trtol 3        511      176      3.52      4.10      9.9         7 to 10
================================================== ======== ======== ========= ========= =========== =========

The first two rows are the same circuit (before the lean cells, 100 pF on
AVDD) with the old and the new bench floor. Their sinc2-weighted means were
-0.800357 and -0.800433, 0.0076 % FS apart against the 0.01 % FS allowed, so
the new floor stays; it saves 96 accepted points a clock and 7 % of the CPU
time. The parts with the nine-stage clock generator ran six at a time beside
CI's own runs, up to 15 simulations on the 8 cores, so their CPU-seconds are
those of a machine fuller than the eight-part plan. The tight-Newton part at
ss_hot ran on its own deck beside a CI run. The parts with the clock
generator of 69 MOS ran beside the cost bench and the loop benches, 7 to 10
simulations on the 8 cores, and a -0.8 FS part rerun with trtol 3 costs
about a quarter more than one that needs no rerun.

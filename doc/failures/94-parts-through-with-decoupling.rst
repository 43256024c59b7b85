Whole-modulator parts with AVDD decoupled
=========================================

The collapse of note 77 stopped the zero part at 34.19 us and the +0.8 FS part at 106.46 us at tt ("trouble with node avdd"), while AVDD came through the fixture's 1 ohm with no decoupling in the IP and the phase-1 start drew its burst within a few nanoseconds.
The modulator now carries 1.4 nF of cap_cmim on AVDD, sized from the phase-start burst (11.7 to 13.8 pC, "Blocks and ports"), and each part is rerun once with the next fallback option (trtol 3, then maxord 1) if its step collapses all the same, saying so in its log and the bench's output.

Every part below ran with the sign-off's options (gear, reltol 1e-3, trtol 7, rshunt 1e10, cshunt 1e-16), the drawn core's fingers merged, the logic noise on a twelfth-period grid and a 40 ns maximum step.

============================================================= ============================== =================================
Run                                                           Circuit                        Result
============================================================= ============================== =================================
-0.8 FS, 272 clocks, tt (new bench floor)                     100 pF, before the lean cells  through, -0.800433
-0.8 FS, 272 clocks, tt (old floor: 24th-period grid, 10 ns)  100 pF, before the lean cells  through, -0.800357
zero, +0.8 FS and -0.8 FS, 272 clocks each, tt                1.4 nF, this circuit           all through, no rerun
zero and -0.8 FS, 272 clocks each, ss_hot                     1.4 nF, this circuit           both through, no rerun
+0.8 FS, 272 clocks, ss_hot                                   1.4 nF, this circuit           stopped at 233.42 us
+0.8 FS, 272 clocks, ss_hot, reltol 1e-4 and trtol 70          1.4 nF, this circuit           through, +0.800115
preroll pair at +0.4 FS, 272 clocks, ss_cold                  1.4 nF, this circuit           both through, no rerun
cost part (zero, 56 clocks), tt, three runs                   100 pF and 1.4 nF              all through
============================================================= ============================== =================================

The +0.8 FS part at ss_hot stopped at 233.42 us, clock 239 and 21.6 ns after a rise of CLK, with "Timestep too small, trouble with node avdd" as before, so the decoupling moved the stop but did not remove it for that part.
The part script reran it with trtol 3, but that rerun was stopped after 19 minutes to leave the cores to a CI run.
The same part then ran through with the tight-Newton options (reltol 1e-4, trtol 70, ngspice on the part's own deck), at 448 accepted and 163 rejected points a clock and 3.75 iterations a point.
With the zero and -0.8 FS parts of the sign-off's options it reads an error of 0.0145 % FS at ss_hot, against 0.5.
The rest of the tight-Newton set (the three tt parts and a cmshift part) has not run, since the tt parts had passed with the sign-off's options.

The tt parts are ``signoff sim signoff/modulator.toml modulator --corner tt -D modulator_corners=tt`` and the ss_hot parts the same at ss_hot. The preroll pair at ss_cold is ``signoff sim ... preroll --corner ss_cold``, and it read 0.0076 % FS between the part released at once and the one after the RST preroll, against 0.02. The cmshift part and the preroll pair at ff_cold have not run on this circuit. As note 77 found, two stops passing is not a proof, and the fallback rerun stays in the part script.

The thresh bench, which holds the clock generator, the quantizer and the second integrator on AVDD behind the same 1 ohm, stopped the same way at ss_hot (3.44 us) and ff_cold (14.16 us) in a clean-clone CI with the comparator of 25 MOS and the trimmed OTA2.
Those blocks share the IP's decoupled rail, so the bench now carries the modulator's 1.4 nF on AVDD as well, and it met its row at both corners (1.61 mV at ss_hot and 2.79 mV at ff_cold, ``signoff sim ... thresh --corner C``).


The model bench's own thresholds deck holds the same blocks behind the same 1 ohm.
In a clean-clone CI its sixth search run at ff_cold, mismatch sample 1, ran through, but at 1.46 us its step shrank to a few attoseconds, and wrdata printed two points with the same time at ten digits.
The table reader refused the file ("the time does not rise, or a value is not finite"), so the stretch rows lost that sample's figure.
That deck now carries the same fourteen cap_cmim on AVDD as the thresh bench, and the reader keeps the first of two rows that print the same time (a falling time still fails).

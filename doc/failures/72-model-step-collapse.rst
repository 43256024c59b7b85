Timestep collapse in the model decks
====================================

The model bench's transients stop with "Timestep too small" at phase and comparator clock edges as the whole-modulator parts did (notes 44, 50, 53), and cost decides their maximum step.
At tt (nominal, sign-off options, reltol 1e-3) the first charges deck stopped at 3.4 us with a 20 ns maximum step (trouble with xint1.xota_tail) and ran at 5 and 10 ns.
The thresholds deck with the bias cell stopped at 0.48 us with a 10 ns step (xbias.nb), so it takes its 10 uA as an ideal source, as the thresh bench does.
With the second integrator held in phase 1 it stopped at 10 ns and 40 ns steps (ib2), ran at trtol 3 with a 20 ns step, and stopped again (avdd) in one of four runs at trtol 3 with a 40 ns step.
Clocked again (note 73) with a 20 ns step it stopped in one of four runs and ran at trtol 3.

The decks now run at their default trtol with a 20 ns (charges) and 10 ns (thresholds) maximum step, and a run that stops this way is run again with trtol 3 and then with maxord 1, which carried every deck that stopped so far. The bench prints the number of reruns.

Over the five tt seeds of the sign-off, 23 of the 48 thresholds runs collapsed once at the default trtol and ran at trtol 3, so a bench run now starts the later decks of a kind with the options an earlier one needed.

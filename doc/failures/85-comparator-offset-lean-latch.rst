Comparator offset after the inner precharge went
================================================

The first cut of the 25-MOS comparator had 400 kohm preamplifier loads and the old 4u/0.5u latch pair, with only sp and sn precharged.
Thirteen mismatch seeds of one comparator at tt (mos_tt_mismatch, res_typ_mismatch, a 1 mV staircase around the +-25 mV threshold, one decision each 100 ns) gave an offset of 11 mV rms at y2, where the old 33-MOS cell gave 6.9 mV over twelve seeds of the same deck.
Without their own precharge, dp and dn come up through M4 and M5 to a threshold below AVDD, so the latch pair and its neighbours weigh more in the decision, and the preamplifier gain of about 3 divided them too little.
On seed 10 (-19 mV) the 8u/1u pair alone gave -12 mV, 800 kohm loads alone -11 mV, and both -9 mV.

The comparator now has 800 kohm loads (a gain of about 6 near a threshold) and the 8u/1u pair.
The same thirteen seeds give 6.1 mV rms, and the thresh bench reads a worst threshold error of 0.53 mV at tt and 1.97 mV at ff_cold (``signoff sim``, schematic).

The first cut's thresh run at ff_cold also stopped one of its bisection runs with "Timestep too small, trouble with node avdd" at 12.21 us, on a CMP rise, so five thresholds read as the span (138.7 mV).
The run of the present cell at ff_cold went through, but the cause was not isolated.
The DAC driver's NAND2 stack nodes float while dacen and the bit are both low, as the clock generator's did before their keepers (note 50).

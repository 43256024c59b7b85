Thresholds read with the second integrator held still
=====================================================

To save time points, the model's thresholds deck first held the second integrator in its phase-1 network and clocked only the comparators.
Its thresholds came out 1 to 8 mV nearer zero than the ladder's (comparator 7 at 119.9 mV against 125, comparator 8 at or below 167.4 mV against 175; tt, nominal), while the thresh bench reads them within 0.55 mV.
Without its clocks, OTA2's switched-capacitor CMFB holds nothing, so y2's common mode wandered, and the comparators' signal and reference pairs then worked at different common modes.
The deck now clocks the second integrator as the modulator does, with y1 held, and the same search gives every threshold within 0.7 mV of the ladder's value at tt.

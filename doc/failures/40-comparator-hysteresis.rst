Comparator kept its last decision
=================================

The first StrongARM fed its sp and sn nodes straight into the NAND SR latch.
With 1 mV and then 10 mV of the opposite sign, the comparator gave the same output as in the clock before (single comparator, tt, transient).
The latch gates load sp and sn with a Miller capacitance that depends on the latch state, and sp and sn carry only a few femtofarads of their own, so the state of the latch set a hysteresis of more than 10 mV.
An inverter now buffers each of sp and sn, and the latch is a NOR latch driven by the inverter outputs.
Both inverters see the same precharged input whatever the latch holds, and the comparator now resolves 0.1 mV in both directions in about 0.5 ns at tt.

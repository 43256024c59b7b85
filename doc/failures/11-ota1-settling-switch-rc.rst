First integrator settling slowed by the switch resistance
=========================================================

With the first ota1 the settle bench read 176 ns at ss_hot against 150 ns, although loop1 gave 9.8 MHz loop bandwidth and 102 deg margin in phase 2.
The error decays with about 20 ns at first and 32 ns after 150 ns, so a slow mode sets the 0.1 % point.
The top-plate switch (387 ohm at ss_hot) and the bottom-plate switches sit in series with the 17 pF of Cs and the DAC, and this RC adds to the OTA time constant in the slow closed-loop pole.
The same RC is the phase lead that lifts loop1's pm_deg above 90 deg, so a large margin there does not mean fast settling.
In ota1 the cascodes were widened from 40u to 120u for more gm at the folding node, which took 10 ns off with a 5200u/0.5u input pair (2.0 mS, 4.1 pF at the gate), down to 146 ns in the bench setup of that time.
That pair doubled the offset (see 12), so it stayed at 1u length, and the 2600u/1u pair with the wide cascodes gave 173 ns there.
The rest has to come from a lower switch resistance at the virtual ground or more OTA1 current.

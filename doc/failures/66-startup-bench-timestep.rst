Start-up bench stopped on the slow ramp
=======================================

After the simulator options went to reltol 1e-3 (note 50), the startup bench stopped with "Timestep too small, trouble with node avdd" in its 1 ms ramp at tt (264.8 us), ss_cold (352.5 us) and ff_cold (241.7 us), each time with AVDD at about 0.87 V (``signoff sim`` of the bench at each corner, schematic).
Its ngspice log still printed t_on_us for the stopped run (the length it had reached), so only the sign-off's reading of the aborted run kept it from counting.

At that instant the bias core regenerates: over the last five accepted points nb rose from 0.375 to 0.423 V and pb fell from 0.356 to 0.323 V, and OTA2's tail followed by 54 mV.
The core's gate lines carry only the gates of its mirrors, so the loop that the start-up device closes turns on in a few nanoseconds inside a step of about 1 us.
The run went through with reltol 1e-4 at tt but still stopped at ff_cold; it also stopped at ff_cold with cshunt 1e-15, with 1 nF on AVDD, and with abstol 1e-10 and vntol 1e-5.
With either OTA left out as a load it went through, so the collapse needs the whole start-up path; with 1 pF on nb alone it stopped later (267.9 us).

The bias cell now carries 1 pF of cap_cmim from nb to AVSS and from pb to AVDD (cells/bias.sch), which also filters the bias lines.
The bench keeps reltol 1e-4 as a dot option of its own, which its reset between runs keeps.
The startup row then read 0 to 1.2 us over the four corners and four runs each, and the planted open start-up device still reads 1060 us (the run length) at every corner.
The whole-modulator runs of ``make typ`` and of ``make corners`` at ss_hot and ss_cold started before this change; they begin at the operating point with AVDD steady, where the gate lines sit still.

Model charges deck without an operating point
=============================================

The model bench's first charges deck started in a static phase 2 with the first integrator's DC paths of the psrr1 bench (huge inductors from y1 to the virtual grounds, the CMFB node set by a behavioural loop), beside the second integrator, the quantizer and eight DAC drivers.
At tt its operating point failed through gmin and source stepping; the transient start that followed took 70 s of the run's 256 CPU-seconds and left y1's common mode at 1.56 V, which then fell by 400 mV over five clocks and read as an integrator offset of -0.0045 a clock.
The psrr1 deck converged with the DAC drivers added, and with the second integrator in reset and the quantizer added, but not with both (direct ngspice runs from the sign-off's header, nominal tt).

The deck now starts from reset, whose operating point converges at once (dynamic gmin), 100 ns before the end of a phase 2 with DAC code 4, so that the DAC units' bottom plates sit at the references from the start, and leaves reset 10 ns in.
In reset the OTAs' outputs pull VCMI and the ladder centre (note 71), so the operating point holds those two nodes at their levels with ``.ic``, which releases them when the transient starts.

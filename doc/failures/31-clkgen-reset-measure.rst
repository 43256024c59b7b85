Reset release measured at power-up
==================================

The first clkgen testbench reported rst_ok = 0 at tt although the reset flip-flop worked.
The flip-flop comes out of the operating point with q high, so rst starts asserted and is cleared by the first clk rise at 100 ns, before rstin has ever been high.
The measure took that first fall of rst and found it 2.9 us before the rstin fall.
The testbench now looks for the rst fall only after the rstin fall, and the rise of rst only after 200 ns.
It also checks that rst rises within 5 ns of rstin, so the asynchronous set is covered as well as the release.

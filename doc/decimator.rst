Sinc3 decimator
===============

The decimator (``rtl/decim.sv``) turns the modulator's codes into 28-bit
words at 4 kS/s. It is a sinc3 CIC filter by 256 on sg13g2_stdcell at 1.2 V,
clocked by CLK at 1.024 MHz. Each clock we count the high bits of D[8:1]
(0 to 8), three integrators run at the clock rate, and on every 256th clock
three combs at the output rate give one word with a one-clock ``valid``
strobe. Its transfer function is

    H(z) = ((1 - z^-256) / (1 - z^-1))^3

with a DC gain of 256^3 = 2^24, so a steady count k gives the word k x 2^24.
Full scale (k = 8) is 2^27, which fits in 28 bits, and every register therefore
works modulo 2^28. At mid-scale the third integrator wraps within the first
thousand clocks, and the combs undo the wrap exactly. In the normalized units of the polarity
table, the mean of v over a word's window is word / 2^26 - 1. For example,
x = +0.5 settles to words near 0x6000000.

Ports
-----

========== ========= ==========================================================
Port       Direction Function
========== ========= ==========================================================
clk        in        CLK, 1.024 MHz; everything is on its rising edge
rst_n      in        asynchronous reset, active low
d[8:1]     in        the modulator's thermometer code at the DVDD level
word[27:0] out       filter output, unsigned, held until the next word
valid      out       high for the one clock after each new word
========== ========= ==========================================================

D changes up to 30 ns after the fall of CLK and holds until the next fall, so
at the rising edge it has 458 ns of setup and 488 ns of hold. The count is
the number of high bits, so a bubble in the thermometer code moves the count
by one LSB only.

Registers
---------

============================ ====== =============================================
Register                     Bits   Contents
============================ ====== =============================================
release_sync                 2      retiming of the release of rst_n
code                         8      D[8:1], captured on every rising edge
integrator1 to integrator3   3 x 28 running sums of the count and of each other
phase                        8      position within the word, 255 on a strobe
delay1 to delay3             3 x 28 the comb delays, loaded on each strobe
word, valid                  29     output word and its strobe
============================ ====== =============================================

That is 215 flip-flops, all cleared by the reset.

Reset and the first words
-------------------------

Asserting rst_n clears the two retiming flip-flops at once, and their output
clears every other register, so the assertion needs no clock. The release
passes through the two flip-flops, so a release close to a clock edge can't
leave part of the filter a clock behind the rest. The filter takes its first
code on the third rising edge after the release, and the first word (with
``valid``) comes after rising edge 257, counting the first edge after the
release as edge 0. Words then follow every 256 clocks. The first three words
after a reset are partial, because the integrators are still filling, and
from the fourth on a steady input gives its full value.

Verification
------------

The model's reference filter (``model/sinc3.py``) does the same arithmetic
with numpy, in the same 28-bit modular form and with the same strobe phase.
Its pytest cases check a steady count against k x 2^24, the response to a
single code at each of the 256 phases against the sinc3 impulse response
(which sums to 256^3), and a long random record against the exact, unwrapped
filter.

The ``decim`` bench (``make decim`` by hand) feeds the ideal loop of
``model/loop.py`` with a -6 dBFS sine at 1.9375 kHz for 48 words, followed by
DC at 0, +0.9, -0.9 and +0.3 for 8 words each. The thermometer codes go to an
Icarus testbench of the RTL, which drives D unknown for the 30 ns after each
fall of CLK and compares every word, and the clock it comes on, with the
model. The same run is the reset test. The reset is asserted at power-up,
between two edges, and released after three clocks. After the whole record it
is pulsed for 100 ns between two edges, and 1,000 clocks into the second run
it is asserted again for four clocks. The words of the second and third runs
are compared from the start of the record too. From the first assertion on,
the testbench counts every unknown output bit on both edges of CLK and just
after each assertion.

The ``flow`` bench (``make flow`` by hand) runs the stock OpenROAD flow of the
PDK's ihp-sg13g2 platform through detailed route, with both Liberty corners
(slow 1.08 V 125 C, fast 1.32 V -40 C) and the settings in ``flow/config.mk``.
Then ``flow/report.tcl`` extracts the routed wires with OpenRCX and times the
design at both corners with a 5 % derate (0.95 early, 1.05 late). The flow
stops after detailed route, without metal fill or a GDS. The rule file has
one RC corner, so both Liberty corners use the same parasitics.

Results
-------

Figures from ``signoff sim signoff/modulator.toml decim`` (RTL in Icarus) and
``signoff sim signoff/modulator.toml flow`` (the routed layout with its
extracted wires), on this state of the RTL:

=========== ========== ======================= ====================================
Row         Limit      Figure                  Notes
=========== ========== ======================= ====================================
decim_bench 0 words    0 of 88 words differ    80 in the first run, 3 and 5 after
                                               the mid-run resets
decim_reset 0 bits     0 unknown bits
decim_setup >= 0 ns    458.391 ns              fast corner, the D input
decim_hold  >= 0 ns    0.117 ns                fast corner, within release_sync
decim_route 0          0 violations
=========== ========== ======================= ====================================

Synthesis maps the design to 2,027 cells (28,400 um2, 37 % of it
flip-flops). The flow run took 164 s of wall time and 276 CPU-seconds on two
cores. The gate-level netlist has not been simulated.

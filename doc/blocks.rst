Blocks and ports
================

Every leaf cell is an xschem schematic in ``cells/`` with a symbol of the same
name, and the symbol's pin order is the port order of the netlisted
``.subckt``. The levels above (``int1``, ``int2``, ``quantizer``,
``modulator``) are hand-written SPICE in ``netlist/``. All analog devices are
``sg13_hv_nmos`` and ``sg13_hv_pmos``, resistors are ``rppd`` and capacitors
``cap_cmim``. Wire loads are ``cap_cpara`` on the nets that will be long in
layout, each in one place only (the cell that owns the net). The drawn
``int1`` carries none: its benches simulate its extracted layout.

Signals named ``ph1``, ``ph2`` and so on are at the AVDD level. A name ending
in ``b`` is the complement. Every cell has the supply ports ``avdd`` and
``avss`` (substrate and NMOS bulks on ``avss``, PMOS bulks on ``avdd``).

Clock phases
------------

``clk`` is the DVDD-level clock from outside. ``ph1`` is high while ``clk`` is
high and ``ph2`` while it is low, with a non-overlap gap of 5 to 20 ns between
the fall of one delayed phase and the rise of the other. ``ph1d`` and ``ph2d``
fall 2 to 5 ns after ``ph1`` and ``ph2``. ``cmp`` rises with the fall of
``ph1`` (the comparators evaluate while it is high) and falls with the rise of
``ph1``. ``rst`` is the AVDD-level reset, asserted at once by ``rstin`` and
released on the first rise of ``clk`` after ``rstin`` falls. ``dacen``
follows ``ph2d``, through ``rst`` as well: ``cmp`` holds every comparator in
precharge through ``rst``, so the DAC units are driven to the references in
each phase 2 of the reset while Ci1 is shorted, and sit at the references'
common mode when it is released.

Leaf cells
----------

============ ========================================================= ============================================
Cell         Ports, in order                                           Function
============ ========================================================= ============================================
tgate        a b en enb avdd avss                                      transmission gate, on while en is high
ota1         inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b rst rstb    folded cascode with SC CMFB, outp - outn
             avdd avss                                                 rises with inp - inn; output CM held at vcm
ota2         (as ota1)                                                 the same topology, scaled down
dacdrv       q qb en hi hib lo lob avdd avss                           hi = q and en, lo = qb and en; en is the
                                                                       clock generator's dacen
strongarm    inp inn refp refn clk vb q qb avdd avss                   q high when inp - inn > refp - refn:
                                                                       a resistor-loaded preamplifier (tails
                                                                       biased from vb) isolates the reference
                                                                       pair from the StrongARM, which evaluates
                                                                       while clk is high into a ratioed SR latch
ladder       t7p t5p t3p t1p mid t1n t3n t5n t7n avdd avss             rppd string, tap tkp = mid + k x 12.5 mV and
                                                                       tkn = mid - k x 12.5 mV at 3.3 V, mid = avdd/2
clkgen       clk rstin ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db cmp     level shifter, non-overlapping phases,
             rst rstb dacen dvdd avdd avss                             delayed phases, reset retiming, and dacen,
                                                                       the DAC drivers' enable
outbuf       a y dvdd avdd avss                                        AVDD-level a to DVDD-level y, same sense
bias         vcmi ib1 ib2 avdd avss                                    constant-gm bias with start-up; ib1 and ib2
                                                                       each sink 10 uA; vcmi = 4/11 avdd, about
                                                                       1.2 V, from a 110 kohm divider
============ ========================================================= ============================================

The bias sinks its currents from the OTAs: each OTA has a diode-connected
PMOS on its ``ibias`` port and derives all its own bias voltages from that
current.

In reset the switched-capacitor CMFB keeps running with the clocks, while
the reset switches across Ci1 and Ci2 and MS9 across each OTA's outputs hold
the differential at zero. The CMFB capacitors alone give the common mode no
DC level, so each OTA also has a small reset amplifier (MAT to MPA, with MS10)
that compares the outputs' mean with ``vcm`` and drives the CMFB node while
``rst`` is high. Its tail is switched off by MAE once ``rst`` falls, so it
draws nothing in operation. The outputs then sit at ``vcm`` in reset and
nothing flows into ``vcmi``: in the settle bench at tt y1's common mode was
1.216 V and ``vcmi`` 1.201 V at the end of the reset.

OTA1 has 90 uA top sources, a 180 uA tail and 180 uA sinks, so its sinks
carry exactly the whole tail. It draws 387 uA at tt with its 10 uA bias diode
(noise1), and OTA2, with 12 uA top sources and a 24 uA tail, about 62 uA
(loop2). The AVDD current of the settle bench while ``rst`` is high is
520 uA at tt, where the bias cell's old reset divider alone drew 330 uA.

SPICE levels
------------

========== ==================================================================== ===========================================
Level      Ports, in order                                                      Contents
========== ==================================================================== ===========================================
int1       vinp vinn vrefp vrefn vcmi y1p y1n o1p o1n hi1 hib1 lo1 lob1 ..      OTA1 with its CMFB, Cs, eight DAC units
           hi8 hib8 lo8 lob8 ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst rstb   and their switches, Ci1; drawn (layout
           ibias avdd avss                                                      section), and driven by the quantizer's
                                                                                DAC drivers through the hi and lo lines
int2       vinp vinn y1p y1n y2p y2n o2p o2n vmid ph1 ph1b ph2 ph2b ph1d ph1db  OTA2, Cx2, Cy2d, Cy2s, Ci2, switches
           ph2d ph2db rst rstb ibias avdd avss
quantizer  y2p y2n cmp dacen q1..q8 hi1 hib1 lo1 lob1 .. hi8 hib8 lo8 lob8      ladder, eight comparators, and the DAC
           vmid avdd avss                                                       driver beside each latch
modulator  vinp vinn vrefp vrefn clk rst d1..d8 avdd avss dvdd                  the whole modulator
========== ==================================================================== ===========================================

The OTA outputs ``o1p``, ``o1n`` (``o2p``, ``o2n``) are ports of their own
beside the integrator outputs ``y1p``, ``y1n`` (``y2p``, ``y2n``), which carry
the feedback capacitor. The modulator joins each pair, and the loop benches
open the loop between them.

The modulator level carries AVDD's decoupling, 1.4 nF of ``cap_cmim`` as
fourteen squares of 258 um (100 pF each), 0.93 mm\ :sup:`2` in all. We sized
it from the phase-start burst, the largest charge drawn in one go: at tt the
start of each phase draws 11.7 to 13.8 pC from AVDD within 4 ns, above the
quiet 506 uA, and about 24 pC in the 20 ns after each edge of ``clk`` (a
24-clock zero part of the whole modulator with 100 pF in place, extracted
core, ``i(vavdd)`` integrated over each window). At 1.4 nF that burst alone would pull AVDD
down by 10 mV with no help from the supply. Most of the burst is the phase
drivers and the comparators' precharge, so a leaner clock generator would
shrink the capacitor.

``q1`` is the comparator with the lowest threshold and ``q8`` the one with the
highest, so the thermometer count is the number of ``q`` that are high. The
sign of each signal is in the polarity table.

Each comparator is a preamplifier, a StrongARM and an SR latch, 25 MOS in
all. The preamplifier has two pairs, each setting one y2 line against one tap
(``inp`` against ``refp`` and ``inn`` against ``refn``), with rppd loads of
about 800 kohm and a constant current of about 1 uA. y2 and the taps
therefore see the same load before and during a decision, and the
StrongARM's kick stops at the preamplifier outputs. The StrongARM precharges
only its outputs, and its inner nodes follow to a threshold below AVDD. An
inverter on each output drives one nmos of a ratioed latch, so the latch
state never loads the StrongARM. Both inverter outputs are low in precharge
and at most one is high after a decision, so the latch never holds ``q`` and
``qb`` high together.

The DAC driver is a NAND2 and an inverter a side, 12 MOS. ``hib`` is
NAND(``dacen``, ``q``) and drives the tgate pmos gates, and ``hi`` follows
through the inverter to the nmos gates (``lob`` and ``lo`` likewise from
``qb``). Break-before-make rests on timing through ``dacen``. The
comparators decide within about a nanosecond of the fall of ``ph1`` and
``ph2d`` rises at least 7 ns later, so ``q`` and ``qb`` are settled and
complementary before either side of a unit can connect, and ``ph2d`` falls
first at the end of phase 2. A late flip still opens the old side first,
because the latch moves one output before the other and each side opens
through a single device. The driver has no reset input. ``dacen`` follows
``ph2d`` through ``rst`` and the latches keep one state while ``cmp`` is low.

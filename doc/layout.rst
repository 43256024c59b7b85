First integrator layout
=======================

The first integrator (``netlist/int1.spice`` with ``cells/ota1.sch`` and
``cells/tgate.sch``) is drawn by one Magic script, ``layout/int1.tcl``. Every
device comes from the kit's Magic generators (``magic::gencell sg13g2::...``),
and the script itself says where each wire and via goes. ``make core`` runs it
and writes ``build/layout/int1.gds``; LVS matches it against ``int1.spice``
with its two cells, which carry no estimated wire loads now that the cell is
drawn. ``make picture`` writes the picture below.

.. image:: int1_layout.png

The cell is 686 um by 344 um (237,280 um2 in the sign-off's figure). OTA1 sits
on the left, the capacitor array on the right, and one row of transmission
gates with its routing channel runs under both.

Floorplan
---------

=================== ====================== ===================================================
Block               Size (um)              Contents
=================== ====================== ===================================================
capacitor array     320 x 256              48 units of 1 pF and 32 dummies, pitch 32 um
OTA1                335 x 304              devices in rows, CMFB switches, caps and resistors
switch row          358 x 19               56 tgates at 6.4 um: 16 for sampling, the top
                                           plates and reset on the left, 8 groups of 5 DAC
                                           switches, one under each array column
channel             under OTA and array    21 Metal3 tracks at 0.9 um above the switch row
bus                 between OTA and array  the array's nets on their way down to the channel
=================== ====================== ===================================================

OTA1 is built from the bottom up as NMOS rows (MN1 and MN2 with the bias
devices MND, MNB3 and MNB4), the NMOS cascodes, the input pair in its own
well, the tail and bias PMOS, the PMOS cascodes, MP1 and MP2, the eleven CMFB
switches and, on top, CC1, CC2, CR1, CR2 and the bias resistors. Long devices
are split into segments of a few fingers, which LVS merges again:

======== =========================== =================================================
Device   Drawn as                    Placement
======== =========================== =================================================
MI1/MI2  26 segments of 10 fingers   4 rows of 13, ABAB.. and BABA.., one dummy of
         (10u/1u) each               2 fingers at each end of a row, common centroid
MN1/MN2  19 segments of 4 fingers    13 rows, ABA and BAB in turn, interdigitated;
         (2u/24u) each               the middle row is A, MND, MNB3, MNB4, a dummy, B
MP1/MP2  8 segments of 5 fingers     4 rows, ABBA and BAAB
         (4u/12u) each
MC1/MC2  2 segments of 10 fingers    one row, ABBA
XR1      14 units of 1u x 22u        in series, joined end to end in Metal2
XR2      20 units of 1u x 23.2u      in series
XR3      2 units of 1u x 1.8u        in series
======== =========================== =================================================

No value of the schematics changed: segments are parallel fingers of the same
width and length, and the resistor units add up to the schematic's length.

Matching
--------

The array holds six rows of eight active units in a ring of dummies. Each half
row of four units is one group, and a group and its mirror about the array's
centre hold the same capacitor, so Cs, the DAC units and Ci1 of either side
have their centroids in the middle and a linear gradient cancels in every
ratio. The p and n sides sit in opposite quarters:

====== ==================== ====================
Row    Left half            Right half
====== ==================== ====================
5      Cu n (dn1 to dn4)    Cs p
4      Cs n                 Cu p (dp5 to dp8)
3      Ci1 n                Ci1 p
2      Ci1 p                Ci1 n
1      Cu p (dp1 to dp4)    Cs n
0      Cs p                 Cu n (dn5 to dn8)
====== ==================== ====================

DAC unit K has its p and n units in column K - 1, so its two bottom-plate lines
run down one column gap to its own group of switches. The dummies have both
plates tied together through a TopVia1 on an outward tab, and their bottom
plates form one Metal5 ring on AVSS, so LVS drops them.

The input pair has both devices in every row, alternating by segment, with the
rows' orders swapped so that each device has its centroid in the middle of the
block. Its well is the tail and is tied by its own taps, and the 2-finger
dummies at the row ends have gate, source and drain on the tail.

Routing
-------

In OTA1 every device row has a channel of Metal3 tracks above it (drains and
gates) and one below it (sources, with the row's tap under the supply track).
Each strip runs up or down on Metal2 to its net's track, and the tracks run on
to Metal4 trunks at the left and right sides of the OTA, where the nets meet.
The order of the tracks was chosen so that the p and n halves see the same
neighbours: a third net lies between each pair (``fn vbn fp``,
``fn inp inn fp``, ``an vbp ap``, ``outn vcn outp``), alternate rows reverse
the order, and each output trunk runs beside the input it feeds back to. Note
61 in ``failures/`` shows what the first, one-sided order cost.

In the array the top plates are joined along each half row on TopMetal1 and
leave through the gaps between rows on TopMetal1. The bottom plates of Cs and
Ci1 are joined on Metal5 and leave through the same gaps on Metal3, and the DAC
units' bottom plates come down the gaps between columns on Metal4. vgp and vgn
(and y1p and y1n below them) take mirrored gaps and cross in the middle column
gap, vgn on TopMetal1 and vgp on TopMetal2 (y1n on Metal3 and y1p on Metal4).
All of them leave the array to the west, run down the bus to the channel, and
vgp and vgn also go straight across to the OTA's input trunks.

Ports
-----

Every port is labelled on metal in the top cell.

============================================ ======= ==============================================
Ports                                        Layer   Place
============================================ ======= ==============================================
vinp vinn vcmi ph1 ph1b ph2 ph2b ph2d ph2db   Metal3  channel tracks, left ends
rst rstb ph1d ph1db
vrefp vrefn                                  Metal3  channel tracks, left end of the DAC groups
hiK hibK loK lobK (K = 1 to 8)               Metal3  channel tracks, left end of group K
y1p y1n                                      Metal4  bus lines above the channel
o1p o1n ibias                                Metal4  OTA trunks (outn, outp, ibias)
avdd avss                                    Metal3  switch-row rails, left ends
============================================ ======= ==============================================

o1p and o1n are the OTA outputs and y1p and y1n the Ci1 plates, two separate
nets each, which the level above joins.

Results
-------

The figures are from ``signoff run signoff/int1.toml`` (KLayout's deck on one
thread, Magic's extraction with capacitance only, ``parasitics = "c"``), and the
schematic column below from ``signoff sim signoff/int1.toml settle_core
--schematic``.

============================== ==========================================================
Check                          Result
============================== ==========================================================
DRC                            0 errors
LVS                            match, 208 devices and 54 ports
wiring                         9,509 fF in the extracted netlist
planted fault (open_vgp_via)   caught by lvs
============================== ==========================================================

settle_core drives the drawn core alone as the settle bench drives int1: the
same phases, sources and 0.5 FS packet, with y1 measured from the 50 % rise of
PH2 to within 0.1 % of its step. The DAC lines come from bench sources through
50 ohm with the drivers' timing, and the second integrator's input branches on
y1 are cap_cmim units with int2's switches written out as kit devices, Cy2d
with its PH1D switch to vg2 and Cy2s with its sampling switches (see 60 in
``failures/``), so that int1 is the only cell the row judges (see 64). The row
asks for 150 ns at every corner.

========= ============================= ============================
Corner    settle_core, extracted (ns)   settle_core, schematic (ns)
========= ============================= ============================
tt        98.1                          98.6
ss_hot    138.8                         136.8
ss_cold   103.8                         104.3
ff_cold   81.8                          81.9
========= ============================= ============================

Not done
--------

- The pair and the array have no guard ring of their own, only the row taps.
- The virtual-ground lines are not shielded. vgp and vgn see 111 fF to each
  other, mostly where the OTA's input trunks run side by side.
- The virtual grounds' common mode settles near 1.65 V after reset, on the
  schematic too, while the top plates sample at 1.17 V. With the p and n
  top-plate parasitics 2 to 3 fF apart this gives y1 an offset of about
  -0.4 mV a clock at tt in settle_core.
- The hi and lo ports are on channel tracks inside the cell, not at its edge.
- No fill, density or antenna check was run, and wire resistance was not
  extracted.

LVS mismatches while drawing the core
=====================================

The rppd units were not devices at all, because Magic writes no EXTBlock (111/0).
layout/extblock.py now adds it over each rppd cell's pSD when the GDS is made.

XR3 was drawn as one unit, and the chain procedure takes both ends from the units' feet, so cmg was joined to cmfb at the foot and the top pad was left open.
XR3 is now two units of 1.8 um in series, which LVS merges into the schematic's 3.6 um.

After the OTA's trunks were reordered (see 61), the switch row's supply rails still took the AVDD trunk by its old position and landed on fp.
The rails now take the trunk's place from the OTA's table of trunks.

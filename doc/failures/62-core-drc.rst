DRC errors while drawing the core
=================================

KLayout's deck found three kinds of error in the first drawings of OTA1 and the switch cell.

M2.b and M3.b (0.21 um) between the via pads on the top track of one row and the bottom track of the next, which were 0.2 um apart.
Rows now end 0.5 um past their last track.

M2.b in the cascode row, where a tap tie's via stood 0.5 um from the last strip, whose Metal2 ran past it to a lower track.
Tap ties now sit 1.5 um beyond the last segment of a row.

NW.e1 (0.62 um) at the ends of the switch cell's N tap, which stopped 0.3 um inside the well.
The tap now stops 0.8 um inside the cell's well.

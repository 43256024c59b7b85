Second-integrator step read while Cy2d was open
===============================================

The first cut of the Cy2d switch (see 17) opened Cy2d's y1 plate while PH2D was high.
The int2 bench then read int2_step at -34.9 and -31.8 mV at ss_hot, against -42 to -38 mV, while int2_direct stayed at -78.5 mV.
The channel charge that the switch leaves on the plate as it opens depends on y1, and y2 at the end of phase 2 carries it until the switch closes again.

With the switch at the vg2 plate its charge injection no longer depends on y1, but the bench still read -33.9 and -30.6 mV when it opened on PH2D and -29.5 and -24.3 mV when it opened on the fall of PH1D.
The plate takes the voltage of vg2 at the moment it opens, and vg2 is disturbed at both edges: by the Cy2s dump at PH2D, and by the comparator kickback at the fall of PH1, which moved y2 by 21 mV and vg2 by 1.6 mV differential at ss_hot.
That charge returns when the switch closes, and the charge on vg2 and the plate together is kept while it is open, so y2 at the decision is the same as with the unswitched Cy2d.
With the switch held closed, the same bench read -39.2 and -38.8 mV at the end of phase 2.

The switch now opens on the fall of PH1D, after the decision, and int2 reads y2 near the end of each phase 1, where the comparators take it.
It reads int2_step at -39.5 and -38.9 mV and int2_direct at -78.2 mV at ss_hot (schematic).

Second OTA slewing on the Cy2d kick
===================================

After the cut to 50 uA (see 20), ota2 had a 42 uA tail, 23 uA sinks and only 2 uA in each output branch.
Each phase 2 the y1 step reaches vg2 through Cy2d and y2 has to move by about 290 mV, so the output slewed at the 2 uA of its top source, and its virtual ground stayed 3 to 6 mV off between 100 and 200 ns after the rise of PH2.
With sinks below the tail a fully steered pair also starves one cascode, as in ota1 (see 14).

ota2 now has 30 uA sinks and 16 uA top sources, which leaves a 28 uA tail (20 uA fixed and about 8 uA from the CMFB).
The output branches can source and sink 14 uA a side at full steering, and the cascodes were widened with the current to keep their gate voltages.
The cell draws 63.5 uA besides its 10 uA ibias diode at tt (loop2, schematic), against 49.4 uA before.
The tail is lower than before, so the loop bandwidth falls, but with Cy2d switched (see 17) the second integrator only has to settle before the decision at the end of phase 1.

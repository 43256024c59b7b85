Open start-up device passes at ss_hot
=====================================

With the bias loaded by the OTA input diodes (8u/4u) and the mirror gates that they drive, the core with its start-up device open comes up 19.6 us after a 1 us AVDD ramp at ss_hot, just inside the 20 us row.
The same fault still fails at tt (56.2 us), ss_cold (no start within the 60 us run) and ff_cold (38.8 us).
The zero state is weakly unstable (see the note on the bias zero state), and the larger gate capacitance of the real diodes couples more of the ramp into the core than the earlier 10u/2u stand-ins, so the self-start is faster than it was.
Slower ramps of 10 us and 30 us give 17.8 us and 14.0 us at ss_hot with the fault, and the 1 ms ramp reads 0 us at every corner, so no ramp rate separates a missing start-up device from a working one at ss_hot.
The startup row therefore catches this fault at three of the four corners.

Ladder of 264 resistors slowed every quantizer run
==================================================

The first ladder was a string of 264 identical rppd units.
Each rppd is a three-terminal r3_cmc instance with its own thermal node, so the string alone added more than 500 nodes and made the quantizer bench several times slower than its comparators would.
Only the taps need identical units, so the ladder now keeps fourteen 2u x 4.55u units between t7p and t7n and makes each end from five 2u x 120.1u segments of 25 units each.
The segment length includes the head resistance of one unit per segment, so the string still has the value of 264 units and the thresholds keep their scale.

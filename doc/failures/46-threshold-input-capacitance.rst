Quantizer thresholds scaled by the comparators' input capacitance
=================================================================

The thresh bench finds each comparator's threshold by bisection, with the
second integrator driving y2 and the ladder and all eight comparators in
place. With the four-input StrongARM of note 43, at ff_cold (schematic), the
outer thresholds came out more than 31 mV inside their nominal values of
+-190.9 mV and +-136.4 mV, +-81.8 mV came out 25 mV inside and +-27.3 mV came
out 7 mV outside. A 1 pF capacitor across each tap pair brought +-190.9 mV
to within 1 mV but left four of the eight comparators 8 mV or more away.

While CMP is low, the tail of each StrongARM floats up to the input common
mode and its input devices are off. When CMP rises, the tail falls to AVSS
and all sixteen input devices on y2 turn on at once. Their channel charge
must come from y2, which OTA2 cannot supply within a nanosecond. At ff_cold
y2 fell by 0.74 V in common mode, and its difference fell from 26.9 mV to
14.3 mV, in the ratio of the line capacitance before and after. The taps
carry two gates each. The inner taps are a few hundred ohms from the
decoupled ladder centre and recover at once, while the outer ones sag with y2
or more. The signal and the reference were therefore scaled by different
factors at the instant of decision. A tap capacitor cannot match the two,
because the scale of y2 depends on OTA2 and on the wiring.

Each comparator now has a preamplifier ahead of a two-input StrongARM. The
preamplifier draws a constant current (about 1 uA at tt), so y2 and the taps see the same input
capacitance before and during a decision. Each of its two pairs has one gate
on a y2 line and the other on a tap (y2n against refp, and refn against y2p),
with a tail of its own on vmid. Near a threshold the input of each pair is
only the small difference between the common modes of y2 and the taps, which
the two pairs see with opposite signs, so the pairs stay linear and that
difference cancels. The first preamplifier tried put y2n and y2p on one pair
and the taps on the other. At +-190.9 mV both pairs were saturated, and the
outer thresholds came out more than 7 mV inside (thresh, ff_cold and
ss_cold).

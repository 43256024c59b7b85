Model OTA deck without an operating point at a seed
===================================================

At tt sample 5 the model bench's OTA deck (OTA1's .noise and OTA2's DC gain, both open loop with DC-only feedback through huge inductors, on the bias cell) found no operating point: dynamic gmin, true gmin and source stepping failed, and so did the transient operating point, with every bias node at nan (``signoff sim ... model --corner tt --samples 5``).
Its nodesets held the bias cell's nodes only; the open-loop outputs started wherever the solver put them, and at that seed the DC feedback loops did not pull them in.

The deck now also sets the four outputs to their common-mode targets (4 AVDD/11 for OTA1, AVDD/2 for OTA2), as the psrr1 bench does; the same deck at sample 5 then converged by dynamic gmin stepping and read 68.3 dB of OTA2 gain in 2.2 s.

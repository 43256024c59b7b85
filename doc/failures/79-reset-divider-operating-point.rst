Operating point of the OTA deck with the reset divider off
==========================================================

With RST low the bias cell's reset divider is cut off at both ends, and its string of eleven segments reaches DC only through VCMI.
In the model bench at tt the OTA deck's operating point then failed at sample 3 ("Transient op failed, timestep too small", trouble with node avdd) after gmin and source stepping, and the run's two fallback options failed the same way, while samples 1, 2, 4 and 5 ran.
The same deck with a .nodeset on both ends of the string at VCMI's level found its operating point, and so did the deck with the divider switched on.
A .nodeset on the string in noise1 made that bench's operating point fail at ss_hot instead, where it had run without one.

In the clean-clone CI of the change the OTA deck ran the divider on without a .nodeset, and its operating point failed at tt sample 1 and ss_cold sample 3 of the sndr row's twenty runs.
On those twenty decks, the divider off with the .nodeset at VCMI's level failed at ff_cold samples 1 and 4, and the divider on with its two ends set to AVDD and 0 V found every operating point.
The OTA deck now runs that way, which moves VCMI by 2.2 mV at most and leaves OTA1's noise and OTA2's gain as they were.
noise1, psrr1 and the model's PSRR deck keep the divider off, as in operation, with no .nodeset; they ran at every corner and seed tried here (noise1 at the four corners, the PSRR deck in all twenty model runs of that CI).
The string's floating ends are a weakness of the circuit at DC, not only of the decks: a keeper that ties both ends to VCMI while RST is low would give them a DC path.

First OTA sinks below its tail
==============================

In the first ota1 each nmos sink carried 150 uA against a 220 uA tail, with 40 uA in each cascode branch.
When the input pair is fully steered, as after RST or an overload, one folding node receives the whole tail, which its sink cannot take.
That node then runs up until the input device leaves saturation, the cascode on that side turns off, and the output on that side can only rise with its 40 uA top source.
The recovery waits for the folding node to come back down, and the output slews at +40 uA and -110 uA a side.

The folded cascode now carries at least the whole tail in each sink.
The tail current is set by the sinks and the top sources, as 2 (Isink - Itop), so the top sources must carry at least half the sink current.
ota1 now has 190 uA sinks and 100 uA top sources, which leaves a 180 uA tail (150 uA fixed and about 30 uA from the CMFB).
The sink and top-source devices keep their current density and length, and each is drawn in fingers as wide as its bias unit, because a 2 um unit against 4 um fingers had raised the sinks by 6 % and the tail to 201 uA (noise1, ss_hot).
The three bias branches were cut from 10 uA to 2.5 uA to pay for part of the extra branch current.

The cell now draws about 405 uA from AVDD with its 10 uA ibias diode (noise1, ss_hot, schematic), against 339 uA before.
The input pair runs at 90 uA instead of 110 uA, so gm falls from 1.72 mS to 1.49 mS at ss_hot, just below the 1.5 mS cell target, and the flicker noise rises from 1.33 uV to 1.42 uV because the sinks and top sources carry more current beside a smaller input gm.
A larger tail does not fit the 2.0 mW power row (see 17).

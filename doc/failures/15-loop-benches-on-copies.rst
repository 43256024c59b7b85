Loop benches on copies of the integrators
=========================================

loop1 and loop2 carried their own copies of the integrator networks.
loop1 ended Cy2d on an ideal source at vmid, so its phase margin could not see the second integrator's virtual ground, which is what disturbed the settling (see 13).
loop2 no longer ran after the DAC drivers moved into the quantizer, since its quantizer instances had the old ports.

Both benches now include ``netlist/int1.spice``, ``netlist/int2.spice`` and ``netlist/quantizer.spice`` as they are, one copy for each phase with the clocks held static.
A bench element can reach a node inside a subcircuit by its flattened name (``xint1.vgp``), which the DC feedback inductors and the CMFB injection use, but it cannot cut a wire inside one.
int1 and int2 therefore have a zero-volt source in series with each OTA output, which is a short in every other analysis, and the loop benches inject through these sources (Middlebrook double injection).

The CMFB nodes only see capacitors and the gate at DC.
A .nodeset cannot hold such a node against rshunt (a test deck with the option settled it at 0 V), so each bench keeps a DC-only behavioural loop through a 1e12 H inductor that puts cmfb where the output common mode equals vcm.
With both phase copies and the comparators held in their decision (cmp high), the operating point failed in gmin and source stepping, so the comparators are held in reset, where their inputs load y2 least.

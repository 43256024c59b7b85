# ouro-shunt

ouro-shunt is a supply-current monitor IP for an accelerator die on IHP SG13G2.
It digitizes the voltage across an on-die shunt in the 1.2 V core rail with a
second-order, 9-level, fully differential switched-capacitor delta-sigma
modulator: +-50 mV full scale, 1.024 MS/s, OSR 256, 66 dB SNDR in a 2 kHz band,
on AVDD of 3.0 to 3.6 V from 0 to 105 C. The feedforward branches sum at the
second integrator's input, scaled so that the NTF is exactly (1 - z^-1)^2, so
no adder sits before the quantizer. A sinc3 decimator in SystemVerilog will
turn the codes into 4 kS/s words.

```
VINP/VINN -Rin-+--[Cs]----> OTA1 (Ci1) --- y1 ---+--[Cy2d]--+
               |              ^                  +--[Cy2s]--+--> OTA2 (Ci2) -- y2 --> 8 x StrongARM --> D[8:1]
               +--[Cx2]-------|-----------------------------+                   ^ rppd ladder      |
                              +-- 8 x Cu DAC <-- DAC drivers <------------------------------------+
CLK -> clkgen -> PH1, PH2, PH1D, PH2D, CMP     bias -> OTA currents, VCMI     D[8:1] -> outbuf -> DVDD
```

Every block is transistors on the PDK: sg13_hv devices, cap_cmim capacitors
and rppd resistors. Leaf cells are xschem schematics in `cells/`, the levels
above are SPICE in `netlist/`, and the benches are ngspice decks in
`benches/`. `doc/blocks.rst` has the ports, `doc/polarity.rst` the signs,
`doc/design_review.rst` the review of the plan and the CPU record, and
`doc/failures/` a note on each design failure met so far.

## Results

Every figure is from the schematic. Nothing here is from an extracted layout
or from the model, neither of which exists yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | State |
|---|---|---|---|---|---|---|---|
| ota1_pm | >= 60 deg | 95.3 | 101.3 | 99.4 | 92.2 | loop1 | met |
| ota1_pm1 (project) | >= 45 deg | 81.4 | 81.7 | 81.1 | 81.2 | loop1 | met |
| ota1_cm_pm | >= 45 deg | 91.4 | 91.7 | 91.6 | 91.3 | loop1 | met |
| ota2_pm | >= 60 deg | 89.7 | 89.5 | 90.1 | 89.6 | loop2 | met |
| ota2_cm_pm | >= 45 deg | 86.8 | 87.3 | 86.9 | 86.5 | loop2 | met |
| settling | <= 150 ns | 303.5 | 311.1 | 268.9 | 312.7 | settle | missed, pending |
| psrr, worst of 30 seeds | >= 60 dB | 122.4 | | | | psrr1 | met |
| startup, worst of four runs | <= 20 us | 0 | 0.1 | 0 | 0 | startup | met |
| int2_direct (project) | -84 to -76 mV | -79.2 | -79.1 | -79.3 | -79.2 | int2 | met |
| int2_step (project), worst | -42 to -38 mV | -39.2 | -38.9 | -39.3 | -39.2 | int2 | met |
| tgate_ron (project) | <= 500 ohm | 204.6 | 387.4 | 275.9 | 141.8 | tgate | met |
| main_tt | <= 0.5 % FS | 0.005 | | | | modulator, three parts | met outside sign-off, pending |
| swing | <= 200 mV | 43.2 | | | | modulator, three parts | met at tt outside sign-off, pending |
| power | <= 2.0 mW | 1.66 | | | | modulator, three parts | met outside sign-off, pending |
| main, cmshift | | not run | | | | modulator, cmshift | pending |

The block rows come from the sign-off run in a clean clone (`.ci/run`, which
leaves `build/signoff/modulator/spec/values.csv`). The whole-modulator figures
come from the modulator bench's deck at tt split into its three parts (zero,
+0.8 FS and -0.8 FS), each 296.5 clocks with its own 16-clock RST preroll and
run side by side outside the sign-off run. The sinc2-weighted means were
+0.000061, +0.800009 and -0.799918, so the offset is 0.006 % FS and the error
after the zero measurement 0.005 % FS.  The cell figures below come from `signoff sim` of each
bench and are the plan's targets for the cells, not rows of the specification.

| Cell figure | Target | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA1 flicker, 8 Hz to 2 kHz at its input, uV rms | <= 1.5 | 1.115 | 1.327 | 1.096 | 1.016 | noise1 |
| OTA1 gm, mS | >= 1.5 at ss_hot | 2.17 | 1.72 | 2.32 | 2.39 | noise1 |
| OTA1 supply current, uA | <= 350 | 339.9 | 339.2 | 339.5 | 340.3 | noise1 |
| OTA1 offset sigma over 30 seeds, mV | <= 0.5 | 0.37 | 0.39 | | | psrr1 |
| OTA2 supply current, uA | <= 50 | 49.4 | 47.7 | 49.6 | 50.3 | loop2 |
| comparator decision at 1 LSB overdrive, ns | < 10 | 0.82 | 1.18 | 0.97 | 0.66 | quant |
| decisions wrong 5 mV from a threshold | 0 of 14 | 2 | 3 | 2 | 2 | quant |
| quantizer supply current, uA | 20 (ladder) | 24.0 | 19.8 | 19.9 | 29.1 | quant |
| DAC driver delay, PH2D to hi, ns | < 3 | 0.21 | 0.32 | 0.25 | 0.16 | quant |


The rows of the specification that are not met or not run yet are listed, each
with its reason, in `signoff/pending`, which CI prints.

## Commands

`signoff` is a tool this project needs: it is the project's sign-off, and it
is installed on the design machine with ngspice, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`.

```
make typ     # whole modulator at tt, 256 clocks each at 0, +0.8 FS and -0.8 FS
make test    # pytest of the measurement code, then signoff run signoff/modulator.toml
```

`make typ` prints the codes, the sinc2-weighted mean codes and the peak swings
of both integrators. It takes about seven CPU-hours on one core (see the CPU
record in `doc/design_review.rst`), which is why the whole-modulator benches
live in `signoff/long.toml` and not in the sign-off run. `.ci/run` installs
what the checks use and calls `make test`.

# ouro-shunt

ouro-shunt is a supply-current monitor IP for an accelerator die on IHP SG13G2.
It digitizes the voltage across an on-die shunt in the 1.2 V core rail with a
second-order, 9-level, fully differential switched-capacitor delta-sigma
modulator: +-50 mV full scale, 1.024 MS/s, OSR 256, 66 dB SNDR in a 2 kHz band,
on AVDD of 3.0 to 3.6 V from 0 to 105 C. The feedforward branches sum at the
second integrator's input, scaled so that the NTF is exactly (1 - z^-1)^2, so
no adder sits before the quantizer. A sinc3 decimator in SystemVerilog
(`rtl/decim.sv`, described in "Sinc3 decimator") turns the codes into 4 kS/s words.

```
VINP/VINN -Rin-+--[Cs]----> OTA1 (Ci1) --- y1 ---+--[Cy2d]--+
               |              ^                  +--[Cy2s]--+--> OTA2 (Ci2) -- y2 --> 8 x comparator --> D[8:1]
               +--[Cx2]-------|-----------------------------+                   ^ rppd ladder      |
                              +-- 8 x Cu DAC <-- hi/lo lines <-- DAC drivers <---------------------+
CLK -> clkgen -> PH1, PH2, PH1D, PH2D, CMP, DACEN     bias -> OTA currents, VCMI     D[8:1] -> outbuf -> DVDD
```

Every block is transistors on the PDK: sg13_hv devices, cap_cmim capacitors
and rppd resistors. Leaf cells are xschem schematics in `cells/`, the levels
above are SPICE in `netlist/`, and the benches are ngspice decks in
`benches/`. The first integrator (OTA1, its switches and the capacitor array)
is drawn by one Magic script, `layout/int1.tcl` ("First integrator layout"),
and every bench that holds it simulates its extracted layout. In `doc/`,
"Blocks and ports" has the ports, "Polarity table" the signs, "Design review"
the review with its CPU record, "Behavioural model" the model, and
`doc/failures/` a short numbered note on each design failure met so far.

## Results

"Extracted" means the drawn first integrator from its layout (capacitance
only) with the other cells' schematics; "schematic" means schematics only;
"model" means the behavioural model (`model/`) with its parameters from the
block benches at the same corner and seed. The datasheet ("ouro-shunt
datasheet" in `doc/`) gathers every row with its run and its curves.

Block rows, from the clean-clone CI's sign-off run of commit 7d79b16 (each
bench at each corner, as `signoff sim signoff/modulator.toml BENCH` runs it):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | From | State |
|---|---|---|---|---|---|---|---|---|
| ota1_pm | >= 60 deg | 87.8 | 90.8 | 89.1 | 86.5 | loop1 | extracted | met |
| ota1_pm1 (project) | >= 45 deg | 78.1 | 79.1 | 78.0 | 77.6 | loop1 | extracted | met |
| ota1_cm_pm | >= 45 deg | 88.4 | 89.4 | 88.8 | 87.8 | loop1 | extracted | met |
| ota2_pm | >= 60 deg | 93.8 | 92.3 | 90.2 | 97.9 | loop2 | extracted | met |
| ota2_cm_pm | >= 45 deg | 112.7 | 107.8 | 112.8 | 114.9 | loop2 | extracted | met |
| settling | <= 150 ns | 101.4 | 134.2 | 119.3 | 80.1 | settle | extracted | met |
| psrr, worst of 30 seeds | >= 60 dB | 119.5 | | | | psrr1 | extracted | met |
| startup, worst of four runs | <= 20 us | 0.8 | 1.2 | 1.0 | 0.5 | startup | schematic | met |
| int2_direct (project) | -84 to -76 mV | -77.2 | -76.8 | -77.8 | -77.0 | int2 | schematic | met |
| int2_step (project), worst | -42 to -38 mV | -41.2 | -41.6 | -40.8 | -40.8 | int2 | schematic | met |
| thresholds (project) | <= 5 mV | 0.57 | 1.61 | 1.27 | 2.79 | thresh | schematic | met |
| tgate_ron (project) | <= 500 ohm | 204.6 | 387.4 | 275.9 | 141.8 | tgate | schematic | met |
| clkgen_gap12 / gap21 (project) | 5 to 20 ns | 9.9 / 10.1 | 16.0 / 16.2 | 13.2 / 13.4 | 6.9 / 7.0 | clkgen | schematic | met |
| clkgen_delay1 / delay2 (project) | 2 to 5 ns | 3.5 / 3.5 | 4.3 / 4.3 | 4.1 / 4.1 | 2.9 / 2.9 | clkgen | schematic | met |
| clkgen_decide (project) | >= 7 ns | 13.8 | 21.0 | 17.9 | 10.1 | clkgen | schematic | met |

The loop, settle and psrr figures are on Magic's netlist of the drawn first
integrator (capacitance only), which the sign-off simulates, with the
reset amplifiers' keepers of failure note 95.

Whole-modulator rows, from the modulator bench at tt (`signoff sim
signoff/modulator.toml modulator --corner tt -D modulator_corners=tt`, the
three parts of `make typ`, 272 clocks each, extracted core with its parallel
fingers merged by `scripts/parts.py`, before the keepers of failure note 95):

| Figure | Limit | zero | +0.8 FS | -0.8 FS |
|---|---|---|---|---|
| sinc2-weighted mean code | | +0.000045 | +0.800282 | -0.800372 |
| error after the zero measurement, % FS | <= 0.5 (main_tt) | | 0.042 | |
| y1 peak of the three parts, mV | <= 200 (swing) | | 48.2 | |
| AVDD power, highest of the three, mW | <= 2.0 (power) | | 1.829 | |
| AVDD dip at the IP's pin, deepest, mV | < 10 (plan) | | 6.09 | |

The zero part's mean code is the offset at tt without mismatch. A part's
offset, which mismatch sets, and what it takes from the DC input range are in
the datasheet ("Operating range" and "Performance").

Every part ran through with the sign-off's options, now that AVDD carries
1.4 nF of decoupling in the modulator (failure note 94, "Whole-modulator
parts with AVDD decoupled"). At ss_hot the zero and -0.8 FS parts ran through
as well, and the +0.8 FS part, which stopped at 233.42 us on a collapsed step
("trouble with node avdd"), ran through with reltol 1e-4 and trtol 70, for an
error of 0.0145 % FS at ss_hot. These rows stay in `signoff/pending` until
the sign-off run holds the parts, because a part still costs 11 to 12
CPU-seconds a clock ("Design review", "CPU record"). The preroll check at
ss_cold (`signoff sim ... preroll --corner ss_cold`) read 0.0076 % FS against
0.02. The preroll check at ff_cold, `make mc` and the cmshift part have not
run on this circuit. A clock generator of 69 MOS ran the three tt parts at
358 to 367 accepted points a clock (0.061 % FS, the -0.8 FS part after one
rerun with trtol 3), but stopped two block benches in CI and was taken out
again (failure note 81).

Model rows, from the model bench (`signoff sim signoff/modulator.toml model
--corner C --samples 5` at each of the four corners, parameters from the
extracted first integrator and the other cells' schematics at each corner and
seed, noise an estimate from .noise): sndr (>= 66 dB) is met at 69.60 dB at
the worst of the twenty runs (ss_hot, sample 3) and 71.15 dB at the best
(ss_cold), and spur (<= -64 dBFS) at -115.3 dBFS at the worst (ss_hot,
sample 1). The sign-off run takes both over the same corners and seeds.
The model's spur takes AVDD in only through OTA1's own PSRR and the
ladder, so a part's line is larger ("Behavioural model", the spur).
These figures predate the charges fit after six settling clocks (failure note
78). With it, the clean-clone CI of commit 7d79b16 read sndr 69.66 to 71.20
dB over all twenty runs (worst at ss_hot) and spur -111.7 dBFS at the worst
(ss_hot), and sndr_nominal 70.47 dB at tt without mismatch.
The agreement with the transistors at tt (`make agree`: the -0.8 FS part
against the model's run of the same 256 clocks) read 0.213 % FS against 0.2,
because the model's integrator offset was fitted through y1's common-mode
transient after reset (failure note 78). With the fit moved after six settling
clocks, the model at tt (`signoff sim ... model --corner tt --samples 0`)
against that transistor part differs by 0.011 % FS; the agree bench has not
been rerun, and the row stands in `signoff/pending`.

The decimator's rows are met: 0 mismatched words against the model's sinc3
over 88 words, 0 unknown output bits after reset, 458.4 ns of setup slack and
0.117 ns of hold slack at the worst of the slow and fast corners with a 5 %
derate, and no routing violation (decim and flow, `signoff sim`).

Cell figures, the plan's targets for the cells and not rows of the
specification (noise1 and quant, schematic):

| Cell figure | Target | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA1 flicker, 8 Hz to 2 kHz at its input, uV rms | <= 1.5 | 1.171 | 1.409 | | | noise1 |
| OTA1 gm, mS | >= 1.5 at ss_hot | 1.882 | 1.565 | | | noise1 |
| OTA1 supply current, uA | <= 350 | 386.6 | 409.4 | | | noise1 |
| OTA1 offset sigma over 30 seeds, mV | <= 0.5 | 0.17 | | | | psrr1 |
| comparator decision at 1 LSB overdrive, ns | < 10 | 0.53 | | | | quant |
| decisions wrong 5 mV from a threshold | 0 | 0 | | | | quant |

The figures are the trimmed OTA1 at tt and ss_hot and the comparator of 25
MOS at tt, and the other corners have not been rerun on them. noise1 feeds
OTA1 from the bias cell, as the modulator does, so its current follows the
bias cell over the corners. OTA1's supply current misses its target at both
corners run and stands in `signoff/pending` (ota1_targets).

The rows of the specification that are not met or not run yet are listed, each
with its reason, in `signoff/pending`, which CI prints.

## Commands

`signoff` is a tool this project needs: it is the project's sign-off, and it
is installed on the design machine with ngspice, xschem, Magic and the IHP
SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict
is `SIGNOFF OPEN`.

```
make typ     # whole modulator at tt: 0, +0.8 FS and -0.8 FS side by side, 256 clocks each
make test    # pytest of the measurement code, then the sign-off runs
```

`make typ` prints the codes, the sinc2-weighted mean codes and the peak swings
of both integrators. Its three parts run side by side, one core each, and a
part takes 11 to 12 CPU-seconds a clock, about 55 minutes for its 272 clocks
with the machine full, so `make typ` takes an hour rather than minutes
("Design review", section "CPU record"). `.ci/run` installs what the checks
use and calls `make test`. In a clean clone with an empty HOME it took 3,084
s of wall time on 8 cores (commit 7d79b16, nothing else running) and exited
0. The modulator sign-off ended `SIGNOFF OPEN`: every item that did not pass
stands on `signoff/pending`, and the three planted faults were caught. The
drawn first integrator's sign-off ended `SIGNOFF PASS`, its planted via fault
caught. The CI before it, on the clock generator of 69 MOS, stopped the int2
and thresh benches (failure note 81), and the one before that timed out in
the loop benches' operating points (failure note 95).

`make decim` and `make flow` run the decimator's bench and its stock
OpenROAD flow by hand; `make model CORNER=ss_hot AMP=-6 RIPPLE=20m` runs the
model bench at one corner and prints its figures and where each parameter
came from, `make spectrum` runs it at the four corners over the five seeds
and sweeps each run's SNDR against input level and its spur (about 30
minutes on 8 cores, from the CPU time of its runs), `make datasheet` draws the datasheet's curves from one
run's parameters, and `make agree` runs the model against the transistors at
tt. Longer runs, outside CI: `make corners` (the modulator bench at the four
corners, three parts each), `make mc` (cmshift at tt over the sign-off's five
mismatch seeds), `make preroll` (a run released at once from the operating point
in reset against one after the RST preroll, at ss_cold and ff_cold), `make core` (the drawn first
integrator) and `make picture` (its picture in `doc/`).

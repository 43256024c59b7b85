# ouro-shunt datasheet

ouro-shunt is a supply-current monitor for an accelerator die on IHP SG13G2. It digitizes the
voltage across an on-die shunt in the 1.2 V core rail with a second-order, 9-level, fully
differential switched-capacitor delta-sigma modulator (+-50 mV full scale, 1.024 MS/s, OSR 256),
and a sinc3 decimator turns its thermometer code into 28-bit words at 4 kS/s. The modulator runs
from AVDD, the decimator and the logic interface from DVDD (the core rail).

Each figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout of the drawn first integrator ("extracted": its layout, capacitance only,
with the other cells' schematics).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 1.08 to 1.32 V common mode | shunt sense lines, +-50 mV differential full scale |
| VREFP, VREFN | in | 1.2 V common mode | reference, VREFP - VREFN = 50 mV |
| CLK | in | DVDD | 1.024 MHz, 50 % duty |
| RST | in | DVDD | high clears both integrators; released on a rise of CLK |
| D[8:1] | out | DVDD | thermometer code, valid from 30 ns after the fall of CLK to the next fall |
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | level of CLK, RST and D |

The decimator (`rtl/decim.sv`) takes clk, rst_n (asynchronous, active low) and d[8:1] and gives
word[27:0] with a one-clock valid strobe every 256 clocks. A steady count k gives k x 2^24.

## Operating range

AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, 0 to 105 C. The corners of the specification are tt
(3.3 V, 27 C), ss_hot (3.0 V, 105 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C), with the
resistor and capacitor corners that go with them.

The eight DAC units together equal Cs, so the DAC spans exactly VREF and the mean code can't pass
full scale. A part's offset therefore reduces the DC input range on that side by as much. The DC
rows (main_tt and main) are taken at +-0.8 FS (+-40 mV).

## Performance

| Row | Limit | Figure | Where | Run | From |
|---|---|---|---|---|---|
| sndr, -6 dBFS at 1.9375 kHz, 2 kHz band | >= 66 dB | 69.66 dB worst (ss_hot, sample 4); over five seeds 70.41 to 70.49 (tt), 69.66 to 69.73 (ss_hot), 71.14 to 71.20 (ss_cold), 70.50 to 70.61 (ff_cold) | four corners, five seeds each | model bench in the sign-off run of the clean-clone CI of commit cf5ed1e | model, noise estimated from .noise |
| spur, 20 mV 1 kHz ripple on AVDD | <= -64 dBFS | -111.7 dBFS worst (ss_hot, sample 5); over five seeds -121.2 to -114.4 (tt), -123.3 to -111.7 (ss_hot), -122.3 to -112.7 (ss_cold), -122.3 to -115.1 (ff_cold) | four corners, five seeds each | model bench, the same runs | model, AVDD through OTA1's own PSRR and the ladder only |
| main_tt, error after the zero run | <= 0.5 % FS | 0.042 % FS | tt | modulator bench, `signoff sim ... modulator --corner tt -D modulator_corners=tt` (the parts of `make typ`) | extracted |
| offset (stretch) | | 0.0045 % FS at tt without mismatch, on the circuit before the reset amplifiers' keepers (failure note 95) | tt | the same run, zero part | extracted |
| swing, y1 peak | <= 200 mV | 48.2 mV, highest of the three parts | tt | the same run | extracted |
| power at 3.3 V | <= 2.0 mW | 1.829 mW, highest of the three parts | tt | the same run | extracted |
| agreement, model against transistors | <= 0.2 % FS | 0.213 % FS (missed) before the charges fit moved after six settling clocks; 0.011 % FS after it against the same transistor part (agree bench not rerun) | tt | `make agree`; model bench at tt without mismatch | model and extracted |
| settling to 0.1 % | <= 150 ns | 100.9, 134.2, 119.4, 78.1 ns | tt, ss_hot, ss_cold, ff_cold | settle, `signoff sim` | extracted |
| ota1_pm | >= 60 deg | 86.5 to 90.8 deg | four corners | loop1, CI of commit 7d79b16 | extracted |
| ota1_cm_pm | >= 45 deg | 87.8 to 89.4 deg | four corners | loop1, CI of commit 7d79b16 | extracted |
| ota2_pm | >= 60 deg | 90.2 to 97.9 deg | four corners | loop2, CI of commit 7d79b16 | extracted |
| ota2_cm_pm | >= 45 deg | 107.8 to 114.9 deg | four corners | loop2, CI of commit 7d79b16 | extracted |
| psrr, worst of 30 seeds | >= 60 dB | 119.5 dB | tt | psrr1, CI of commit 7d79b16 | extracted |
| startup | <= 20 us | 0.5 to 1.2 us | four corners | startup | schematic |
| decim_bench | 0 words | 0 of 88 words | | decim | RTL in Icarus |
| decim_reset | 0 bits | 0 | | decim | RTL in Icarus |
| decim_setup | >= 0 ns | 458.4 ns | slow and fast, 5 % derate | flow | stock OpenROAD flow, routed |
| decim_hold | >= 0 ns | 0.117 ns | slow and fast, 5 % derate | flow | stock OpenROAD flow, routed |
| decim_route | 0 | 0 | | flow | stock OpenROAD flow |

The offset is reported before any trim and is removed by the system's zero measurement. A part's
offset is set by mismatch (OTA1's own offset enters doubled) and has not been measured on the
whole modulator.

The block rows of the project (int2_direct, int2_step, thresholds, tgate_ron, ota1_pm1) are in
the README's results table. The rows and corners that have no figure yet (main and swing at
ss_cold and ff_cold, the +0.8 FS part, cmshift over its seeds, agreement at the other corners)
are listed with their reasons in `signoff/pending`. At ss_hot on this circuit the zero and
-0.8 FS parts ran through 272 clocks, and the +0.8 FS part stopped at 233.42 us on a collapsed
time step; its rerun with trtol 3 was stopped unfinished (failure note 94).
The preroll check (a +0.4 FS run released at once from the operating point in reset against one
after the 16-clock RST preroll, extracted) is met at ss_cold with 0.0030 % FS and at ff_cold with
0.0015 % FS against 0.02 (`signoff sim ... preroll` at each corner), on the circuit before the
reset amplifiers; it has not run on this circuit.

Stretch rows: sndr_stretch (72 dB) is missed, at 69.66 dB at the worst corner and seed and
71.20 dB at the best (ss_cold); spur_stretch (-74 dBFS) is met at -111.7 dBFS at the worst
(the model runs of the sndr and spur rows). The model lets AVDD in only through OTA1's own
PSRR and the ladder. AVDD's coupling into the first integrator's virtual grounds, and the supply
dependence of its switched offset, are not in it, so the real line is larger. The spur figures
are therefore not a budget for supply ripple.

SNDR against input level over every corner and seed (`make spectrum`'s sweep,
`scripts/spectra.py`, over model bench runs made before the charges fit moved after six settling
clocks, failure note 78): 9.5 to 11.1 dB at -66 dBFS, rising
6 dB for each 6 dB of input to 75.6 to 77.2 dB at 0 dBFS, where it peaks; ss_hot is the lowest
corner at every level, and ss_cold the highest.

## Power

At tt and 3.3 V the modulator draws 554 uA (1.829 mW, the modulator bench's highest part at
tt), after the trim of both OTAs (failure note 90), where it drew about 587 uA (1.935 mW) before.
OTA1 takes 386.6 uA of it (noise1). While RST is high the OTAs' reset amplifiers replace the bias
cell's old reset divider, and the settle bench drew 519.7 uA from AVDD in reset at tt without the
clock generator, where the divider alone drew about 330 uA.

## Curves

The model's spectrum at -6 dBFS at ss_hot, sample 3, the worst corner and seed of the model runs
before the charges fit moved (failure note 78):

![model spectrum](model_spectrum.png)

SNDR against input level, same parameters (model):

![SNDR against level](model_sndr_level.png)

DC transfer error after the zero measurement, from the transistor parts that finished:

![DC error](dc_error.png)

The drawn first integrator (686 um by 344 um):

![first integrator layout](int1_layout.png)

`make model CORNER=... AMP=... RIPPLE=...` runs the model bench at one corner, `make spectrum`
runs it at the four corners over the five seeds and sweeps each run's SNDR against level and its
spur, and `make datasheet CORNER=... PARAMETERS=...` draws the curves from one run's parameters
and the modulator runs that exist. The spectrum and level curves above were drawn from the
ss_hot parameters of sample 3, the worst of that sweep; the DC error curve from `make typ` and
`make corners`.

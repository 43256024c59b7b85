Behavioural model
=================

The model in ``model/`` runs the modulator loop clock by clock in the
normalized units of the polarity table, with every error that the transistors
add taken from block benches at the same corner and mismatch seed. Its
figures, SNDR and the supply spur, are judged by the rows ``sndr`` and
``spur``. The loop is

::

    y2[n]   = x[n] + direct2 u1[n] + s[n] + offset2
    k[n]    = number of thresholds t_i (1 + r[n]) below y2[n]
    q[n]    = input_gain x[n] - dac(k[n]) + (input_gain + sum(units)/8) e[n]
    s[n+1]  = leak2 s[n] + integral2 u1[n]
    u1[n+1] = leak1 u1[n] + gain1 q[n] + cubic1 q[n]^3 + offset1

where ``dac(k)`` adds the first ``k`` DAC unit weights and takes away the
others, over 8, ``e`` is the error at OTA1's input in units of VREF (noise and
supply ripple) and ``r`` is AVDD's relative change, which scales every
threshold because the ladder runs from AVDD to AVSS. With the defaults
(``direct2`` 2, ``integral2`` and the gains 1, the ladder's thresholds, equal
units) this is the ideal loop of the polarity table, and ``model.loop.run(x)``
gives it.

Parameters
----------

=============================== ============================================ ===================
Parameter                       Meaning                                      Deck
=============================== ============================================ ===================
gain1, cubic1, offset1          u1 step against the charge packet q, read    charges
                                3 ns before each decision, where the
                                comparators and Cy2s take it
direct2, integral2              y2 against u1 and its running sum, read at   charges
                                the same instants
leak1                           1 - (Cs + 8 Cu)/(Ci1 A1), A1 OTA1's gain     psrr
leak2                           1 - 4 integral2/A2, A2 OTA2's DC gain        ota
thresholds                      each comparator's threshold at y2 over       thresh1, thresh2, ..
                                4 VREF, kickback included
dac_units, input_gain           each unit's mean of its p and n cap_cmim     psrr
                                over their mean, and Cs over eight units
psrr_db                         OTA1's differential PSRR at 1 kHz            psrr
white1, flicker1                OTA1's input noise, white + flicker/f        ota
tau1                            y1's settling time constant in phase 2       charges
cs, temperature, vdd            for kT/C and the ripple                      psrr, corner
=============================== ============================================ ===================

The bench prints each of them with the deck it came from, and the figures
behind them: OTA gains, settling time constants and slopes of y1 and y2, the
fits' residuals, each capacitor and each threshold in its own unit.
``offset2`` is not measured. The charges deck releases the second integrator
from reset with charges that only a constant in the fit can hold, and an
offset at y2 is shaped like the quantization error.

Noise is synthesized with a fixed seed and added to ``e``:

- OTA1's white noise as a sampled white noise of variance white1/(4 tau1),
  the density seen through the settling pole of phase 2;
- OTA1's flicker noise as a 1/f record of density flicker1/f down to the
  record's lowest bin;
- kT/C as 8 kT/Cs referred to the input, Cs and the DAC units each sampling
  once in each phase, carried to OTA1's input by the ratio of the two branch
  gains.

The noise figures are estimates from ``.noise``, since the devices are silent
in a transient. The bench prints each source's in-band share referred to the
input. The bench shunt's differential logic noise (an estimated 0.35e-11 V2 in
band) is not in the model.

Decks
-----

Each deck is written into the run folder from the sign-off's header and
netlist, then the second integrator and the quantizer from ``netlist/``, what
the bench writes (phases, code lines, sense lines), and the deck in
``benches/``. Probes of OTA1's inner nodes take the names of the netlist that
the run uses, schematic or extracted. Every deck instantiates the first
integrator first and the bias cell second, so that a mismatch seed draws those
devices alike in each deck.

=================== ========================================================== ======================
Deck                What it simulates                                          Blocks
=================== ========================================================== ======================
model_psrr          the psrr1 bench's static phase 2 with OTA1 open for the    int1, bias, ota2
                    gain run and AVDD's AC for the supply run; prints the
                    capacitors of int1's instances at the seed
model_ota           the ota1 cell in the noise1 bench's open loop on the bias  bias, ota1, ota2,
                    cell, ``.noise`` from 8 Hz to 10 MHz; OTA2's gain at 10 Hz ladder
model_charges       int1, bias, int2 and the quantizer (held in precharge)     int1, bias, int2,
                    with phases from sources; eight DAC drivers clock codes    quantizer, dacdrv
                    2, 8, 0, 6 and 4 into five phases 2
model_thresh        int2 clocked with y1 held, the quantizer deciding; y2      int2, quantizer
                    steps through Cx2 50 ns after each decision to the next
                    comparator's level, one comparator a clock
=================== ========================================================== ======================

The charges run starts 100 ns before the end of a phase 2, with both
integrators in reset and code 4, and leaves reset 10 ns in. In reset the OTAs'
outputs are shorted to VCMI and the ladder centre. The bias cell's reset
divider holds VCMI, but the ladder centre is pulled, so the operating point
holds those two nodes at their levels. The run's maximum step
is 20 ns, and a source that no element loads sets a time point every 3 ns for
150 ns after the rise of PH2 in the full-scale clocks, where the settling time
constants are fitted. y1's common mode moves by about 150 mV in the first
five clocks after reset and reaches u1 through the drawn core's asymmetry
(about 0.06 a volt at tt), a change that a term linear in the common mode
does not follow. So the run holds code 4 for six clocks, and gain1, cubic1,
offset1, direct2 and integral2 are fitted over the five codes after them
(2, 8, 0, 6, 4). The six settling clocks give the coupling of the common
mode to u1, which is printed beside the parameters. Fitted over all the
clocks with the common mode as a fourth term, offset1 read +0.0018 at tt,
where the steps after the settling show about -0.0004 (failure note 78).

The thresholds come from a search over runs of the model_thresh deck. Each
run decides comparator 1 to 8 in clocks 1 to 8 after a decision far below
them all, so that each follows a code about one below. Levels are aimed
through Cx2 with the second integrator's branch gain from the charges fit
(direct2/2) and with each clock's offset of y2 read in the run before. The
first run aims at the ladder's values (scaled with AVDD) without offsets:
OTA2's offset, multiplied by about 17 through the second integrator, moves y2
by tens of millivolts at a mismatch seed, and y2 drifts from clock to clock,
so that run mainly reads the offsets. Every decision counts at the level y2
really had. A comparator is then tried at the ladder's value, 2, 6, 14, 30
and 62 mV out on the side its decisions point to, and bisected. The runs stop
when every threshold lies in a bracket of 1.2 mV (at most 0.6 mV from its
middle), or after nine search runs, when a threshold far from the ladder's
value is left in a wider bracket, whose width the bench prints
(threshold_bracket_mv). A comparator that decided one way at every level
fails the bench.

A transient whose step collapses at a phase edge ("timestep too small") is run
again with trtol 3, then with maxord 1, and the bench prints how many reruns
it took. Later decks of the same kind in that bench run start with the options
that the collapsed one needed: at tt about half of the thresholds runs
collapsed once at the default trtol, and each such start cost part of a run.

Spectrum and figures
--------------------

The record is 2^17 codes at 1.024 MHz with a periodic Hann window, so that a
tone on a bin falls in exactly three bins. The tone is -6 dBFS at 1.9375 kHz
(bin 248) and the band 2 kHz (bin 256). ``sndr_db`` is the power in the tone's
three bins over that of every other bin from 2 to 256, so DC and its window
lobe (bins 0 and 1) are left out. ``sqnr_ideal_db`` is the same run on the
ideal loop and ``sndr_quiet_db`` on the extracted loop without noise.

``spur_dbfs`` comes from a run with the tone, a 20 mV, 1 kHz ripple on AVDD
(bin 128) and no noise: the ripple reaches OTA1's input through the PSRR and
scales the thresholds. A line is the power in the three bins about a bin,
for every bin whose three bins stay clear of DC and of the tone's lobe, and
the spur is the largest in-band line, in dBFS (a full-scale sine being 0
dBFS). ``ripple_line_dbfs`` is the line at the ripple's own bin.

The model lets AVDD in only through OTA1's own PSRR and the ladder. AVDD's
coupling into the first integrator's virtual grounds, and the supply
dependence of its switched offset, are not in it, so the real line is larger.

``make spectrum`` runs the model bench at the four corners over the sign-off's
five seeds, then ``scripts/spectra.py`` sweeps each run's parameters: the
SNDR at every 6 dB of input from -66 to 0 dBFS, its peak, and the spur, and
it names the worst corner and seed (the lowest SNDR at -6 dBFS, then the
highest spur), whose parameters ``make datasheet`` draws. Its tests
(``tests/test_spectra.py``) check that 60 dB less input reads 60 dB less
SNDR within 3 dB, that the worst pick is the same in either order, and that
a missing run folder or a garbled parameter file fails.

Tests
-----

``tests/test_model.py`` and ``tests/test_model_extract.py`` check the model
and the extraction on signals with known answers: the quantization error
reaches v as 1, -2, 1; 1 mV at OTA1's input moves the sinc2-weighted mean by
4.0 % FS; a white density at OTA1's input gives its in-band power within
10 %; the ideal loop's SQNR is within 3 dB of the textbook figure for a
second-order, 9-level loop at OSR 256 (121.3 dB); a ripple through 60 dB of
PSRR appears at bin 128 at -61.9 dBFS; the largest line is picked in either
order; the fits return known gains, time constants and noise levels; and a
missing or garbled parameter file, ngspice output or printed figure fails.

DC runs for the agreement row
-----------------------------

``model.agree.dc_counts(x, parameters)`` gives the 256 counts of a run at a DC
input from the release of RST (both integrators at zero, the first count the
first clock's decision, as the part benches read them), and
``model.agree.dc_mean`` their sinc2-weighted mean through
``scripts/codes.py``. ``model.extract.measure(folder, header, netlist, vdd,
vcore, temperature)`` returns the parameters at a corner and writes them to
``parameters.json`` in the folder; ``model.parameters.load`` reads them back.

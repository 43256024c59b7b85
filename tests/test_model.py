import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import agree, figures, loop, noise, spectrum  # noqa: E402
from model.parameters import VREF, ModelParameters  # noqa: E402

TONE_BIN = spectrum.bin_of(figures.TONE)


def quiet_parameters(**changes):
    """Parameters with no noise source: no OTA noise, a huge Cs for no kT/C, an ideal PSRR."""
    return replace(ModelParameters(cs=1.0, psrr_db=np.inf), **changes)


def test_quantization_error_reaches_v_as_1_minus_2_plus_1():
    rng = np.random.default_rng(3)
    x = 0.5 * np.sin(2 * np.pi * np.arange(4000) / 397) + 0.05 * rng.normal(size=4000)
    trace = loop.simulate(x)
    v = loop.values(trace.counts)
    e = v - trace.y2
    lagged = np.column_stack([e[3:], e[2:-1], e[1:-2], e[:-3]])
    response, *_ = np.linalg.lstsq(lagged, (v - x)[3:], rcond=None)
    assert response == pytest.approx([1, -2, 1, 0], abs=1e-9)


def test_swapped_integrating_branch_breaks_the_response():
    x = 0.01 * np.ones(200)
    swapped = loop.LoopParameters(integral2=-1.0)
    assert np.max(np.abs(loop.values(loop.run(x, swapped))[-50:])) == 1.0
    assert np.max(np.abs(loop.values(loop.run(x))[-50:])) <= 0.25


def test_one_millivolt_of_ota1_offset_moves_the_mean_by_four_percent():
    for x in (0.3, -0.5):
        shift = agree.dc_mean(x, offset_volts=1e-3) - agree.dc_mean(x)
        assert 100 * shift == pytest.approx(4.0, abs=0.05)


def test_dc_run_starts_from_zero_and_counts_the_first_decision():
    counts = agree.dc_counts(0.3)
    assert len(counts) == 256
    assert counts[0] == loop.quantize(0.3, loop.THRESHOLDS)
    assert abs(agree.dc_mean(0.3) - 0.3) < 1e-3


def test_white_noise_at_ota1_gives_its_inband_power():
    density, tau = 2e-15, 16e-9
    parameters = quiet_parameters(white1=density, tau1=tau)
    x = spectrum.tone(-6, figures.TONE)
    bins = spectrum.noise_bins(spectrum.band_bin(), [TONE_BIN])
    measured = []
    for seed in range(4):
        error = figures.error_sequences(parameters, spectrum.POINTS, np.random.default_rng(seed))
        v = loop.values(loop.run(x, parameters.loop, error))
        measured.append(spectrum.inband_power(v, tones=[TONE_BIN]))
    # doubled at the input, white over half the clock rate, seen in each of the counted bins
    per_sample = (2 * np.sqrt(density / (4 * tau)) / VREF) ** 2
    expected = per_sample * len(bins) / (spectrum.POINTS / 2)
    assert np.mean(measured) == pytest.approx(expected, rel=0.10)


def test_flicker_synthesis_has_its_density():
    coefficient = 1e-12
    rng = np.random.default_rng(5)
    record = noise.flicker(coefficient, spectrum.POINTS, spectrum.RATE, rng)
    p = spectrum.power(record)
    low, high = spectrum.bin_of(500), spectrum.bin_of(4000)
    expected = coefficient * np.log(4000 / 500)
    assert np.sum(p[low:high]) == pytest.approx(expected, rel=0.15)


def test_ideal_loop_meets_the_textbook_sqnr():
    step = 0.25
    quantization = step ** 2 / 12 * np.pi ** 4 / (5 * 256 ** 5)
    signal = 0.5 * 10 ** (-6 / 10)
    textbook = 10 * np.log10(signal / quantization)
    sqnr, _ = figures.sndr(quiet_parameters(), quiet=True)
    assert abs(sqnr - textbook) < 3


def test_supply_ripple_appears_at_its_bin_and_level():
    parameters = quiet_parameters(psrr_db=60.0, vdd=3.3)
    level, index, line, _ = figures.spur(parameters, ripple=20e-3)
    # 20 mV through 60 dB, doubled at the input, against the 50 mV full scale
    expected = 20 * np.log10(2 * 20e-3 * 1e-3 / VREF)
    assert index == spectrum.bin_of(1000)
    assert line == pytest.approx(expected, abs=0.5)
    assert level == pytest.approx(expected, abs=0.5)


def test_ladder_ripple_alone_is_shaped_away():
    level, _, line, _ = figures.spur(quiet_parameters(vdd=3.3), ripple=20e-3)
    assert line < -100


def test_worst_pick_is_the_same_in_both_orders():
    lines = [(40, 2e-6), (120, 5e-6), (200, 1e-6)]
    assert spectrum.worst(lines) == spectrum.worst(lines[::-1]) == (120, 5e-6)

    n = np.arange(spectrum.POINTS)
    for big, small in ((100, 180), (180, 100)):
        record = 1e-3 * np.sin(2 * np.pi * big * n / spectrum.POINTS) + 1e-4 * np.sin(2 * np.pi * small * n / spectrum.POINTS)
        level, index = spectrum.spur_dbfs(record)
        assert index == big
        assert level == pytest.approx(-60, abs=0.1)


def test_sndr_counts_a_known_noise():
    rng = np.random.default_rng(2)
    amplitude, sigma = 0.5, 1e-3
    record = spectrum.tone(20 * np.log10(amplitude), figures.TONE) + rng.normal(0, sigma, spectrum.POINTS)
    bins = len(spectrum.noise_bins(spectrum.band_bin(), [TONE_BIN]))
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * bins / (spectrum.POINTS / 2)))
    assert spectrum.sndr_db(record, TONE_BIN) == pytest.approx(expected, abs=0.5)


def test_a_tone_off_its_bin_is_refused():
    with pytest.raises(spectrum.BadSpectrum):
        spectrum.tone(-6, 1940.0)
    with pytest.raises(spectrum.BadSpectrum):
        spectrum.sndr_db(np.zeros(10), TONE_BIN)


def test_error_sequence_of_the_wrong_length_is_refused():
    with pytest.raises(ValueError):
        loop.run(np.zeros(10), error=np.zeros(9))
    with pytest.raises(ValueError):
        loop.run(np.zeros(10), supply=np.full(10, np.nan))

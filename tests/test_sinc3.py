import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import sinc3  # noqa: E402

RATIO = sinc3.RATIO
FULL_SCALE = RATIO ** 3


def impulse_response():
    """The sinc3 response at the clock rate: three 256-tap boxcars in a row."""
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def exact_words(counts):
    """The filter in exact integers, without wrap-around, sampled where the model's combs read."""
    filtered = np.asarray(counts, dtype=np.int64)[sinc3.SYNC_EDGES:]
    number = len(filtered) // RATIO
    full = np.convolve(filtered, impulse_response())
    return full[RATIO - 1 - sinc3.LATENCY::RATIO][:number]


@pytest.mark.parametrize("count", range(9))
def test_constant_count_gives_count_times_full_scale(count):
    words = sinc3.words(np.full(sinc3.SYNC_EDGES + 8 * RATIO, count))
    assert len(words) == 8
    assert np.all(words[3:] == count * FULL_SCALE)
    if count:
        # the first words are taken while the integrators fill
        assert np.all(words[:3] < count * FULL_SCALE)


def test_impulse_gives_the_sinc3_response():
    response = impulse_response()
    assert response.sum() == FULL_SCALE
    rebuilt = np.zeros(len(response) + RATIO, dtype=np.int64)
    for place in range(RATIO):
        counts = np.zeros(sinc3.SYNC_EDGES + 6 * RATIO, dtype=np.int64)
        counts[sinc3.SYNC_EDGES + place] = 1
        words = sinc3.words(counts)
        # a single code reaches the words with weights that sum to 256^2 whatever its phase
        assert words.sum() == RATIO ** 2
        for index, word in enumerate(words):
            lag = index * RATIO + RATIO - 1 - sinc3.LATENCY - place
            if word:
                assert 0 <= lag < len(response)
                rebuilt[lag] = word
    assert np.array_equal(rebuilt[:len(response)], response)
    assert rebuilt.sum() == FULL_SCALE


def test_wrap_around_leaves_the_words_exact():
    generator = np.random.default_rng(5)
    counts = generator.integers(0, 9, sinc3.SYNC_EDGES + 64 * RATIO)
    words = sinc3.words(counts)
    exact = exact_words(counts)
    assert len(words) == 64
    assert np.array_equal(words, exact)
    assert np.all((words >= 0) & (words < sinc3.MODULUS))

    # the third integrator passes 2^28 many times over in this record
    integrated = np.cumsum(np.cumsum(np.cumsum(counts.astype(float))))
    assert integrated[-1] > 1000 * sinc3.MODULUS


def test_full_scale_fits_the_word():
    words = sinc3.words(np.full(sinc3.SYNC_EDGES + 6 * RATIO, 8))
    assert words[-1] == 1 << 27
    assert words[-1] < sinc3.MODULUS


def test_words_do_not_depend_on_later_codes():
    generator = np.random.default_rng(6)
    counts = generator.integers(0, 9, sinc3.SYNC_EDGES + 10 * RATIO)
    assert np.array_equal(sinc3.words(counts[:sinc3.SYNC_EDGES + 4 * RATIO + 100]), sinc3.words(counts)[:4])


def test_strobe_edges():
    assert list(sinc3.strobe_edges(3)) == [257, 513, 769]


def test_phase_of_the_first_word():
    # a single code on the third edge after the release is 251 clocks old when the first word is taken
    counts = np.zeros(sinc3.SYNC_EDGES + 3 * RATIO, dtype=np.int64)
    counts[sinc3.SYNC_EDGES] = 1
    assert list(sinc3.words(counts)) == [252 * 253 // 2, impulse_response()[507], impulse_response()[763]]
    assert impulse_response()[763] == 6


def test_first_codes_after_the_release_are_not_taken():
    counts = np.zeros(sinc3.SYNC_EDGES + 4 * RATIO, dtype=np.int64)
    counts[:sinc3.SYNC_EDGES] = 8
    assert np.all(sinc3.words(counts) == 0)


@pytest.mark.parametrize("counts", [[0, 9, 1], [-1, 0, 2], [0.5, 1.0], [[1, 2], [3, 4]]])
def test_counts_out_of_range_fail(counts):
    with pytest.raises(ValueError):
        sinc3.words(counts)

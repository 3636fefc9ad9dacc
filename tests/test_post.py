import pytest

from kaivo.post import monotonic, overlap
from kaivo.waveform import WaveformError

# code 0 is the highest band; each row is f at vtune 0.2, 0.9 and 1.6 v
BANDS = {band: [2300e6 - 80e6 * band, 2350e6 - 80e6 * band, 2400e6 - 80e6 * band] for band in range(8)}


def test_overlap_of_evenly_spaced_bands():
    assert overlap(BANDS) == pytest.approx(20e6)


@pytest.mark.parametrize("narrow", [0, 6])
def test_overlap_takes_the_smallest_pair_wherever_it_is(narrow):
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[narrow][0] += 15e6
    assert overlap(bands) == pytest.approx(5e6)


def test_a_gap_between_bands_is_negative():
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[3][-1] -= 50e6
    assert overlap(bands) == pytest.approx(-30e6)


def test_rising_tuning_passes():
    monotonic(BANDS)


@pytest.mark.parametrize("point", [1, 2])
def test_falling_or_flat_tuning_fails(point):
    bands = {band: list(row) for band, row in BANDS.items()}
    bands[5][point] = bands[5][point - 1]
    with pytest.raises(WaveformError, match="band 5"):
        monotonic(bands)

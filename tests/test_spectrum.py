"""Spectrum and spur tests"""
import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.spectrum import amplitudes, check_plan, floor, fold, harmonic_bins, ripple_bins, ripple_spur, sfdr, worst_spur

POINTS = 64


def tone(bin_, amplitude, phase=0.0):
    index = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_ * index / POINTS + phase)


def test_fold():
    print("aliasing of bins into the first Nyquist zone")
    assert fold(119, POINTS) == 9
    assert fold(32, POINTS) == 32
    assert fold(33, POINTS) == 31
    assert fold(-29, POINTS) == 29


def test_amplitude_is_peak():
    print("a 0.3 V tone reads 0.3 V, not 0.15 V or 0.6 V")
    assert amplitudes(tone(29, 0.3))[29] == pytest.approx(0.3, rel=1e-9)


def test_sfdr_known_spur():
    print("a spur 70 dB down reads 70 dBc at its own bin")
    record = tone(29, 0.3) + tone(5, 0.3 * 10 ** (-70 / 20))
    value, worst = sfdr(record, 29)
    assert value == pytest.approx(70, abs=0.01)
    assert worst == 5


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_sfdr_picks_the_larger_spur_in_either_order(first, second):
    print(f"the larger of two spurs wins, bins {first} and {second}")
    record = tone(29, 0.3) + tone(first, 3e-4) + tone(second, 1e-4)
    value, worst = sfdr(record, 29)
    assert worst == first
    assert value == pytest.approx(60, abs=0.01)


def test_sfdr_counts_the_nyquist_bin():
    print("a spur at fs/2 is not left out")
    record = tone(29, 0.3) + 3e-4 * (-1.0) ** np.arange(POINTS)
    assert sfdr(record, 29)[1] == 32


@pytest.mark.parametrize("measure", [sfdr, floor], ids=["sfdr", "floor"])
def test_spectrum_figures_refuse_garbled_records(measure):
    print(f"{measure.__name__}: a short, odd or signal-free record, or a DC input bin, fails")
    with pytest.raises(MeasureError):
        measure(np.zeros(5), 2)
    with pytest.raises(MeasureError):
        measure(tone(29, 0.3)[:63], 29)
    with pytest.raises(MeasureError):
        measure(np.zeros(POINTS), 29)
    with pytest.raises(MeasureError):
        measure(tone(29, 0.3), 0)


def test_plan_refused_where_a_product_hits_the_image():
    print("input 31 with ripple 118 puts a product on fs/2 - fin and is refused")
    with pytest.raises(MeasureError, match="fs/2 - fin"):
        check_plan(POINTS, 31, 118)


def test_plan_accepted():
    print("input 29 with ripple 119 is accepted")
    products = check_plan(POINTS, 29, 119)
    assert sorted(products) == [2, 8, 9, 10, 16, 19, 20, 26, 27]


def test_plan_refuses_input_harmonics():
    print("a ripple on the input's third harmonic is refused")
    with pytest.raises(MeasureError, match="harmonic 3"):
        check_plan(POINTS, 29, 23)


def test_ripple_bins_include_mixing():
    print("ripple products include the first three odd harmonics mixed with the input")
    assert set(ripple_bins(POINTS, 29, 119)) >= {9, 20, 26, 27, 2, 8, 19, 16, 10}


@pytest.mark.parametrize("large, small", [(9, 20), (20, 9)])
def test_worst_spur_in_either_order(large, small):
    print(f"the larger ripple product wins, bins {large} and {small}")
    record = tone(29, 0.3) + tone(large, 0.3 * 10 ** (-80 / 20)) + tone(small, 0.3 * 10 ** (-90 / 20))
    level, worst = worst_spur(record, 29, [9, 20, 26])
    assert worst == large
    assert level == pytest.approx(-80, abs=0.01)


def test_ripple_spur_reads_only_what_the_ripple_added():
    print("a tone common to both copies is cancelled; the ripple's own tone is read")
    common = tone(29, 0.3) + tone(9, 0.3 * 10 ** (-95 / 20))
    rippled = common + tone(20, 0.3 * 10 ** (-110 / 20)) + tone(5, 0.3 * 10 ** (-140 / 20))
    level, worst, floor, floor_bin = ripple_spur(rippled, common, 29, [9, 20, 26])
    assert worst == 20
    assert level == pytest.approx(-110, abs=0.01)
    assert floor_bin == 5
    assert floor == pytest.approx(-140, abs=0.1)


@pytest.mark.parametrize("large, small", [(20, 26), (26, 20)])
def test_ripple_spur_in_either_order(large, small):
    print(f"the larger ripple product wins, bins {large} and {small}")
    quiet = tone(29, 0.3)
    rippled = quiet + tone(large, 3e-5) + tone(small, 1e-5) + tone(5, 1e-9)
    _, worst, _, _ = ripple_spur(rippled, quiet, 29, [9, 20, 26])
    assert worst == large


def test_ripple_spur_refuses_unequal_or_identical_records():
    print("records of unequal length, or a rippled copy equal to the quiet one, fail")
    with pytest.raises(MeasureError):
        ripple_spur(tone(29, 0.3), tone(29, 0.3)[:32], 29, [9])
    with pytest.raises(MeasureError):
        ripple_spur(tone(29, 0.3), tone(29, 0.3), 29, [9])


def test_harmonic_bins_of_the_sfdr_plan():
    print("harmonics 2 to 9 of bin 29 of 64 fold onto bins 6, 23, 12, 17, 18, 11, 24 and 5")
    assert harmonic_bins(POINTS, 29) == [5, 6, 11, 12, 17, 18, 23, 24]


def test_floor_leaves_out_harmonics_and_dc():
    print("HD3 at -90 dBc, HD9 at -80 dBc and DC are passed over; bin 27 at -97 dBc is the floor")
    record = (tone(29, 0.3) + tone(23, 0.3 * 10 ** (-90 / 20)) + tone(5, 0.3 * 10 ** (-80 / 20))
              + tone(27, 0.3 * 10 ** (-97 / 20)) + tone(14, 0.3 * 10 ** (-120 / 20)) + 0.1)
    level, bin_ = floor(record, 29)
    assert bin_ == 27
    assert level == pytest.approx(-97, abs=0.01)


@pytest.mark.parametrize("large, small", [(27, 3), (3, 27)])
def test_floor_in_either_order(large, small):
    print(f"the larger of two bins that are no harmonic wins, bins {large} and {small}")
    record = tone(29, 0.3) + tone(large, 3e-5) + tone(small, 1e-5)
    level, bin_ = floor(record, 29)
    assert bin_ == large
    assert level == pytest.approx(20 * np.log10(1e-4), abs=0.01)


def test_floor_counts_the_nyquist_bin():
    print("a bin at fs/2 is no harmonic of bin 29 and is not left out")
    record = tone(29, 0.3) + 3e-5 * (-1.0) ** np.arange(POINTS) + tone(27, 1e-5)
    assert floor(record, 29)[1] == 32

"""Reference-path bench: flip search and ripple figures."""
import numpy as np
import pytest

from trisco import ref_path
from trisco.ref_path import RefPathError

STEP = ref_path.PERIOD / ref_path.EDGES
SCAN = 0.25e-9 + np.arange(10) * STEP


def sine(amplitude, phase_deg=0.0, n=10):
    """Ripple-phase pattern of edge k, k/n of a ripple period."""
    return amplitude * np.cos(2 * np.pi * np.arange(n) / n - np.radians(phase_deg))


# Decisions from a run's figures

def test_decisions_reads_every_edge():
    print("decisions: levels of ten edges")
    figures = {f"decision_{k}": (1.2 if k % 3 == 0 else 0.0) for k in range(10)}
    early = ref_path.decisions(figures, 1.2)
    assert list(early) == [k % 3 == 0 for k in range(10)]


def test_decisions_missing_edge_fails():
    print("decisions: one edge missing")
    figures = {f"decision_{k}": 1.2 for k in range(9)}
    with pytest.raises(RefPathError, match="no decision"):
        ref_path.decisions(figures, 1.2)


def test_decisions_garbled_or_undecided_fails():
    print("decisions: a NaN, then a level between the rails")
    figures = {f"decision_{k}": 0.0 for k in range(10)}
    with pytest.raises(RefPathError):
        ref_path.decisions({**figures, "decision_4": float("nan")}, 1.2)
    with pytest.raises(RefPathError, match="between levels"):
        ref_path.decisions({**figures, "decision_4": 0.55}, 1.2)


# Coarse bracket of the rising flip

def test_rising_flip_known_bracket():
    print("rising_flip: early from the fourth scan point")
    early = [0, 0, 0, 1, 1, 1, 1, 1, 0, 0]
    assert ref_path.rising_flip(SCAN, early) == pytest.approx((SCAN[2], SCAN[3]))


def test_rising_flip_takes_the_rise_not_the_fall():
    print("rising_flip: inverted pattern gives the other flip")
    early = [1, 1, 1, 0, 0, 0, 0, 0, 1, 1]
    assert ref_path.rising_flip(SCAN, early) == pytest.approx((SCAN[7], SCAN[8]))


def test_rising_flip_closes_cyclically():
    print("rising_flip: rise at the first point wraps to the last")
    early = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert ref_path.rising_flip(SCAN, early) == pytest.approx((SCAN[0] - STEP, SCAN[0]))


def test_rising_flip_needs_one_clean_flip():
    print("rising_flip: no flip, two flips, uneven delays")
    with pytest.raises(RefPathError):
        ref_path.rising_flip(SCAN, [0] * 10)
    with pytest.raises(RefPathError):
        ref_path.rising_flip(SCAN, [0, 1, 1, 0, 0, 1, 1, 0, 0, 0])
    with pytest.raises(RefPathError):
        ref_path.rising_flip(SCAN[::-1], [0, 0, 0, 1, 1, 1, 1, 1, 0, 0])


# Bisection of every edge

def test_bisect_finds_each_flip():
    print("bisect: ten flips 0.7 ps apart, two passes at once")
    flips = 300e-12 + np.array([np.arange(10) * 0.7e-12, -np.arange(10) * 0.3e-12])
    found = ref_path.bisect(lambda delays: delays > flips,
                            np.full(flips.shape, 280e-12), np.full(flips.shape, 330e-12),
                            halvings=12)
    assert found == pytest.approx(flips, abs=0.02e-12)


def test_bisect_swapped_sense_fails():
    print("bisect: early taken with the wrong sense")
    flips = np.full(10, 300e-12)
    with pytest.raises(RefPathError, match="outside"):
        ref_path.bisect(lambda delays: delays < flips, np.full(10, 280e-12), np.full(10, 330e-12))


def test_bisect_flip_outside_bracket_fails():
    print("bisect: one flip beyond the bracket")
    flips = np.full(10, 300e-12)
    flips[6] = 340e-12
    with pytest.raises(RefPathError, match="outside"):
        ref_path.bisect(lambda delays: delays > flips, np.full(10, 280e-12), np.full(10, 330e-12))


def test_bisect_wrong_count_fails():
    print("bisect: runner returns too few decisions")
    with pytest.raises(RefPathError):
        ref_path.bisect(lambda delays: delays[:5] > 0, np.zeros(10), np.ones(10))


# Ripple figures

def test_ripple_figures_known_answer():
    print("ripple_figures: 0.4 ps amplitude under 10 mV gives 0.04 ps/mV")
    base = 320e-12
    figures = ref_path.ripple_figures(base + sine(0.4e-12), base - sine(0.4e-12))
    assert figures["shift_fit_pp_ps"] == pytest.approx(0.8, rel=1e-6)
    assert figures["ref_path_ps_per_mv"] == pytest.approx(0.04, rel=1e-6)


def test_ripple_figures_sign_of_the_shift():
    print("ripple_figures: a later flip with the ripple is an earlier decision")
    base = 320e-12
    later = ref_path.ripple_figures(base + sine(0.4e-12), base - sine(0.4e-12))
    earlier = ref_path.ripple_figures(base - sine(0.4e-12), base + sine(0.4e-12))
    assert abs(later["shift_phase_deg"]) == pytest.approx(180, abs=1e-6)
    assert earlier["shift_phase_deg"] == pytest.approx(0, abs=1e-6)


def test_ripple_figures_common_drift_cancels():
    print("ripple_figures: a drift common to both passes drops out")
    drift = np.linspace(0, 5e-12, 10)
    figures = ref_path.ripple_figures(320e-12 + drift + sine(0.2e-12),
                                      320e-12 + drift - sine(0.2e-12))
    assert figures["ref_path_ps_per_mv"] == pytest.approx(0.02, rel=1e-6)


def test_ripple_figures_takes_the_larger_of_span_and_fit():
    print("ripple_figures: sine between samples, then a single spike")
    # A sine 18 degrees off the samples: the span shows cos(18 deg) of it
    figures = ref_path.ripple_figures(sine(0.5e-12, 18), -sine(0.5e-12, 18))
    assert figures["shift_span_ps"] < figures["shift_fit_pp_ps"]
    assert figures["ref_path_ps_per_mv"] == pytest.approx(0.05, rel=1e-6)

    # One edge alone: the span is 1 ps, the fitted component a fifth of it
    spike = np.zeros(10)
    spike[3] = 1e-12
    figures = ref_path.ripple_figures(spike, -spike)
    assert figures["shift_span_ps"] > figures["shift_fit_pp_ps"]
    assert figures["ref_path_ps_per_mv"] == pytest.approx(0.05, rel=1e-6)


def test_ripple_figures_mismatched_passes_fail():
    print("ripple_figures: passes of different lengths")
    with pytest.raises(RefPathError):
        ref_path.ripple_figures(np.zeros(10), np.zeros(9))


# Start-up drift of the buffer delay

def test_drift_against_the_last_cycle():
    print("drift: delay falling 1 ps a cycle to 300 ps at cycle 29")
    figures = {f"buffer_delay_cycle_{n}": 300 + (29 - n) for n in range(1, 30)}
    found = ref_path.drift(figures)
    assert found["drift_after_20ns_ps"] == pytest.approx(27)
    assert found["drift_after_50ns_ps"] == pytest.approx(24)
    assert found["drift_after_80ns_ps"] == pytest.approx(21)


def test_drift_missing_or_failed_delay_fails():
    print("drift: no delays, a failed measurement, a run too short")
    with pytest.raises(RefPathError):
        ref_path.drift({})
    figures = {f"buffer_delay_cycle_{n}": 300.0 for n in range(1, 30)}
    with pytest.raises(RefPathError):
        ref_path.drift({**figures, "buffer_delay_cycle_5": -1e12})
    with pytest.raises(RefPathError):
        ref_path.drift({f"buffer_delay_cycle_{n}": 300.0 for n in range(1, 6)})


def test_fine_flip_known_bracket_and_bad_scans():
    print("fine_flip: one clean flip, then early at the low end, a dip and no flip")
    scan = np.linspace(300e-12, 340e-12, 10)
    assert ref_path.fine_flip(scan, [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(
        (scan[3], scan[4]))
    for early in ([1] * 10, [0, 0, 1, 1, 0, 1, 1, 1, 1, 1], [0] * 10):
        with pytest.raises(RefPathError):
            ref_path.fine_flip(scan, early)

"""Lock measurement on signals with known answers."""
import numpy as np
import pytest

from trisco import lockmeas
from trisco.waves import WaveError, crossings, read_wrdata

F_DCO = 3.2e9
T_REF = 10e-9
VDD = 1.2


def synth(phase_of_cycle, cycles=40, step=2e-12, f_dco=F_DCO, early_of_cycle=None):
    """Tank, reference clock and early signal for a phase given per reference cycle."""
    time = np.arange(0, cycles * T_REF, step)
    k = np.floor(time / T_REF).astype(int)
    lead = np.array([phase_of_cycle(i) for i in range(cycles)])
    # DCO early by `lead` seconds: its crossings come lead before the reference edges
    smooth = np.interp(time, (np.arange(cycles) + 0.5) * T_REF, lead)
    tank = 0.4 * np.sin(2 * np.pi * f_dco * (time + smooth - 5e-9))
    # Reference rising edges at half period, 50 ps ramps
    ref = VDD * np.clip(((time % T_REF) - T_REF / 2) / 50e-12 + 0.5, 0.0, 1.0)
    if early_of_cycle is None:
        early_of_cycle = lambda i: lead[i] > 0
    early = np.array([VDD if early_of_cycle(i) else 0.0 for i in range(cycles)])[k]
    return time, tank, ref, early


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 2 * time)
    assert crossings(time, value, 0.0, rising=True) == pytest.approx([0.5], abs=1e-3)
    assert crossings(time, value, 0.0, rising=False) == pytest.approx([0.25, 0.75], abs=1e-3)


def test_phase_sign_and_size():
    print("checking a DCO 12 ps early")
    time, tank, ref, early = synth(lambda i: 12e-12)
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    assert np.median(phase) == pytest.approx(12e-12, abs=0.2e-12)
    assert set(count[1:-1]) == {32}
    time, tank, ref, early = synth(lambda i: -12e-12)
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    assert np.median(phase) == pytest.approx(-12e-12, abs=0.2e-12)


def test_count_sees_wrong_frequency():
    print("checking a DCO at 33 cycles a reference cycle")
    time, tank, ref, early = synth(lambda i: 37e-12, f_dco=3.3e9)
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    assert np.all(count[1:-1] == 33)


def settling(start_ps, end_ps, cycles=40):
    """Phase that decays linearly from start to end over half the run, then dithers."""
    def phase(i):
        if i < cycles // 2:
            return (start_ps + (end_ps - start_ps) * i / (cycles // 2)) * 1e-12
        return (end_ps + (1.0 if i % 2 else -1.0)) * 1e-12
    return phase


def test_settled_run_gives_peak_to_peak():
    print("checking a run that settles from 30 ps")
    shape = settling(30.0, 0.0)
    time, tank, ref, early = synth(shape)
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    figures = lockmeas.lock_figures(phase, count, decision)
    assert figures["phase_pp_ps"] == pytest.approx(2.0, abs=0.3)
    assert figures["count_error"] == 0
    assert figures["start_error_ps"] == pytest.approx(30.0, abs=1.5)


def test_run_that_never_settles_fails():
    print("checking a frozen loop 20 ps off")
    shape = lambda i: (25.0 - 0.3 * i) * 1e-12
    decisions = lambda i: i > 35
    time, tank, ref, early = synth(shape, early_of_cycle=decisions)
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    with pytest.raises(lockmeas.LockError, match="not settled|decision"):
        lockmeas.lock_figures(phase, count, decision)


def test_run_that_starts_close_fails():
    print("checking a run that starts only 5 ps away")
    time, tank, ref, early = synth(settling(5.0, 0.0))
    edges, phase, count, decision = lockmeas.cycle_table(time, tank, ref, early, VDD)
    with pytest.raises(lockmeas.LockError, match="began"):
        lockmeas.lock_figures(phase, count, decision)


def test_decisions_that_never_change_fail():
    phase = np.linspace(30e-12, 20e-12, 30)
    with pytest.raises(lockmeas.LockError, match="never changed"):
        lockmeas.decision_point(phase, np.ones(30, dtype=bool))


def test_decision_point_between_classes():
    phase = np.array([5.0, 3.0, 1.0, -1.0, 2.0, -2.0]) * 1e-12
    decision = phase > 0.5e-12
    assert lockmeas.decision_point(phase, decision) == pytest.approx(0.0, abs=1e-15)
    assert lockmeas.decision_point(phase + 3e-12, decision) == pytest.approx(3e-12, abs=1e-15)


def test_correction_sign():
    print("checking the differential correction in both orders")
    n = 10
    plus = np.array([10.0 - 0.25 * i for i in range(n)]) * 1e-12
    minus = np.array([-10.0 + 0.25 * i for i in range(n)]) * 1e-12
    counts = np.full(n, 32)
    good = lockmeas.correction_figures(plus, minus, counts, counts)
    assert good["correction_ok"] == 1
    assert good["start_difference_ps"] == pytest.approx(20.0)
    swapped = lockmeas.correction_figures(minus, plus, counts, counts)
    assert swapped["correction_ok"] == 1
    wrong = lockmeas.correction_figures(plus[::-1], minus[::-1], counts, counts)
    assert wrong["correction_ok"] == 0
    counts_bad = counts.copy()
    counts_bad[4] = 31
    assert lockmeas.correction_figures(plus, minus, counts, counts_bad)["count_error"] == 1


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(WaveError, match="no waveform"):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1 x\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(WaveError, match="missing"):
        read_wrdata(short, ["v(b)"])
    time, columns = read_wrdata(short, ["v(a)"])
    assert columns["v(a)"][1] == 2


def count_of(shape, cycles=40, step=37e-12, f_dco=F_DCO):
    """Cycle count of a behavioural DCO whose phase lead follows shape, on an uneven grid."""
    time = np.cumsum(np.full(int(cycles * T_REF / step), step) * (1 + 0.3 * np.sin(np.arange(
        int(cycles * T_REF / step)))))
    time = time[time < cycles * T_REF]
    lead = np.array([shape(i) for i in range(cycles)])
    smooth = np.interp(time, (np.arange(cycles) + 0.5) * T_REF, lead)
    return time, f_dco * (time + smooth - 5e-9)


def test_count_edges_known_times():
    print("checking edges of a count at 3.2 GHz that starts a quarter cycle in")
    time = np.linspace(0, 10e-9, 777)
    edges = lockmeas.count_edges(time, F_DCO * time + 0.25)
    assert len(edges) == 32
    assert edges[0] == pytest.approx(0.75 / F_DCO, abs=1e-15)
    assert edges[-1] == pytest.approx(31.75 / F_DCO, abs=1e-15)


def test_count_edges_match_the_tank():
    print("checking the count's phase and counts against the tank's, DCO 12 ps early and late")
    for lead in (12e-12, -12e-12):
        time, tank, ref, early = synth(lambda i: lead)
        count_time, count = count_of(lambda i: lead)
        ref_edges = crossings(time, ref, VDD / 2)
        edges, phase, counts, decision = lockmeas.edge_table(
            ref_edges, lockmeas.count_edges(count_time, count), time, early, VDD)
        assert np.median(phase) == pytest.approx(lead, abs=0.2e-12)
        assert set(counts[1:-1]) == {32}
    count_time, count = count_of(lambda i: 37e-12, f_dco=3.3e9)
    edges, phase, counts, decision = lockmeas.edge_table(
        ref_edges, lockmeas.count_edges(count_time, count), time, early, VDD)
    assert np.all(counts[1:-1] == 33)


def test_count_edges_bad_input():
    with pytest.raises(lockmeas.LockError, match="backwards"):
        lockmeas.count_edges(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 3.0, 2.5]))
    with pytest.raises(lockmeas.LockError, match="no cycle count"):
        lockmeas.count_edges(np.array([0.0]), np.array([]))


def test_close_edge_after_release():
    from trisco import settle
    print("checking the edge where the loop closes: two edges after the release")
    ref = 2.7e-9 + 10e-9 * np.arange(20)
    for shift in (0.0, 8e-9):
        edges = ref + shift
        first = int(np.count_nonzero(edges < settle.RELEASE))
        assert settle.close_edge(edges) == pytest.approx(edges[first + 2])
    first = int(np.count_nonzero(ref < settle.RELEASE))
    with pytest.raises(WaveError, match="before the loop closes"):
        settle.close_edge(ref[:first + 2])


def test_preset_phase_across_the_wrap():
    from trisco import loop
    period = 1 / loop.FNOM
    # runs 20 ps apart, either side of the wrap, in both orders
    low, high = 0.5 * period - 10e-12, -0.5 * period + 10e-12
    assert abs(loop.interpolate_phase(low, high, 0.5) - 0.5 * period) < 1e-15
    assert abs(loop.interpolate_phase(high, low, 0.25) - (-0.5 * period + 5e-12)) < 1e-15
    # no wrap
    assert abs(loop.interpolate_phase(-30e-12, 10e-12, 0.25) - (-20e-12)) < 1e-15

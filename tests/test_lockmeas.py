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


def test_edge_phases_known_answer():
    print("checking phases at the reference edges, DCO early and late, run cut after the tenth edge")
    shape = lambda i: (30.0 - 2.0 * i) * 1e-12
    for sign in (1, -1):
        time, tank, ref, early = synth(lambda i: sign * shape(i))
        ref_edges = crossings(time, ref, VDD / 2)
        dco_edges = crossings(time, tank, 0.0)
        kept = dco_edges[dco_edges < ref_edges[9] + 0.4e-9]
        edges, phase = lockmeas.edge_phases(ref_edges, kept)
        assert len(edges) == 10
        assert phase == pytest.approx([sign * shape(i) for i in range(10)], abs=0.2e-12)
        cut = time < ref_edges[9] + 0.4e-9
        rows = lockmeas.edge_table(ref_edges, kept, time[cut], early[cut], VDD)[0]
        assert len(rows) == 9


def test_edge_phases_bad_input():
    with pytest.raises(lockmeas.LockError, match="DCO edges"):
        lockmeas.edge_phases(np.array([5e-9]), np.array([1e-9]))
    with pytest.raises(lockmeas.LockError, match="no reference edge"):
        lockmeas.edge_phases(np.array([50e-9]), np.arange(0, 40e-9, 1 / F_DCO))


def write_preset_run(folder, frequency, stop, lead=0.0, later=None):
    """Wave files of a preset run, its DCO edge line before 15 ns and its DCO edges.

    The DCO's edges precede 2.5 ns plus whole periods by lead, and its frequency
    changes to later at 15 ns. The divider rises at 0.7 ns plus whole reference periods.
    """
    folder.mkdir()
    (folder / "vdd.txt").write_text(f"{VDD}\n")
    later = later or frequency
    time = np.arange(0, stop, 2e-12)
    cycles = np.where(time < 15e-9, frequency * (time - 2.5e-9 + lead),
                      frequency * (15e-9 - 2.5e-9 + lead) + later * (time - 15e-9))
    tank = 0.4 * np.sin(2 * np.pi * cycles)
    ref = VDD * np.clip(((time - 2.5e-9) % T_REF) / 50e-12 - 0.5, 0.0, 1.0)
    div = VDD * (((time - 0.7e-9) % T_REF) < T_REF / 2)
    np.savetxt(folder / "loop_waves.txt", np.column_stack([time, tank, ref]),
               header="time tank ref_clk", comments="")
    words = np.column_stack([time, np.full_like(time, 0.55), div, ref])
    np.savetxt(folder / "loop_words.txt", words,
               header="time v(xpll.vfine) v(div) v(ref_clk)", comments="")
    line = 2.5e-9 - lead + np.arange(-8, 200) / frequency
    switch = frequency * (15e-9 - 2.5e-9 + lead)
    late = 15e-9 + (np.arange(np.ceil(switch), switch + later * stop) - switch) / later
    return line, np.concatenate([line[line < 15e-9], late])


def nearest_phase(reference, edges):
    return reference - edges[np.argmin(np.abs(edges - reference))]


def test_preset_phase_carried_to_the_closing_edge(tmp_path):
    from trisco import loop
    print("checking the short preset run's phase carried on to 22.5 ns, DCO 20 ps early and late")
    for frequency, lead in ((3.205e9, 20e-12), (3.195e9, -20e-12)):
        folder = tmp_path / f"run{frequency:.0f}"
        line, edges = write_preset_run(folder, frequency, 15e-9, lead)
        result = loop.preset_run(folder, 22.5e-9, reference=22.5e-9)
        assert result["frequency"] == pytest.approx(frequency, rel=1e-5)
        assert result["phase"] == pytest.approx(nearest_phase(22.5e-9, line), abs=0.3e-12)
        assert abs(result["phase"]) > 40e-12
        assert result["vfine"] == pytest.approx(0.55)


def test_long_preset_run_early_and_late(tmp_path):
    from trisco import loop
    print("checking the long preset run: 3.192 GHz to 15 ns, then 3.1915 GHz, and the reverse")
    for first, later in ((3.192e9, 3.1915e9), (3.1915e9, 3.192e9)):
        folder = tmp_path / f"run{first:.0f}"
        line, edges = write_preset_run(folder, first, 25e-9, 30e-12, later)
        result = loop.preset_run(folder, 22.5e-9)
        reference = 22.55e-9
        assert result["reference"] == pytest.approx(reference, abs=0.1e-12)
        assert result["early_frequency"] == pytest.approx(first, rel=1e-6)
        assert result["frequency"] == pytest.approx(later, rel=1e-6)
        assert result["phase"] == pytest.approx(nearest_phase(reference, edges), abs=0.3e-12)
        assert result["early_phase"] == pytest.approx(nearest_phase(reference, line), abs=0.3e-12)
        assert result["divider"] == pytest.approx(10.7e-9 - 12.55e-9, abs=2e-12)


def test_short_run_follows_the_long_run():
    from trisco import loop
    print("checking the short run moved by the long run's change, across the wrap")
    short = {"frequency": 3.199e9, "phase": 150e-12, "vfine": 0.6}
    long = {"frequency": 3.192e9, "early_frequency": 3.1924e9, "phase": -150e-12,
            "early_phase": 140e-12}
    moved = loop.follow_long_run(short, long)
    assert moved["frequency"] == pytest.approx(3.1986e9)
    assert moved["phase"] == pytest.approx(172.5e-12 - 1 / loop.FNOM, abs=1e-15)
    assert moved["vfine"] == 0.6
    long_reversed = {**long, "phase": 140e-12, "early_phase": -150e-12}
    assert loop.follow_long_run(short, long_reversed)["phase"] == pytest.approx(127.5e-12, abs=1e-15)


def test_preset_run_bad_input(tmp_path):
    from trisco import loop
    write_preset_run(tmp_path / "short", 3.2e9, 4e-9)
    with pytest.raises(loop.PresetError, match="did not oscillate"):
        loop.preset_run(tmp_path / "short", 22.5e-9, reference=22.5e-9)
    with pytest.raises(WaveError):
        loop.preset_run(tmp_path / "none", 22.5e-9, reference=22.5e-9)
    write_preset_run(tmp_path / "early", 3.2e9, 20e-9)
    with pytest.raises(loop.PresetError, match="no reference edge"):
        loop.preset_run(tmp_path / "early", 22.5e-9)


def write_closed_run(folder, shape, stop):
    """Wave files of a closed run whose DCO leads the reference by shape(cycle)."""
    folder.mkdir()
    (folder / "vdd.txt").write_text(f"{VDD}\n")
    time, tank, ref, early = synth(shape, cycles=12)
    kept = time < stop
    np.savetxt(folder / "loop_waves.txt", np.column_stack([time, tank, ref, early])[kept],
               header="time tank ref_clk early", comments="")


def test_cycles_table_of_a_run_cut_after_the_tenth_edge(tmp_path):
    from trisco import cycles
    print("checking ten closed phases and nine counts from a run that ends 0.4 ns after its edge")
    shape = lambda i: (40.0 - 3.0 * i) * 1e-12
    write_closed_run(tmp_path / "run", shape, 115.4e-9)
    phase, count = cycles.run_table(tmp_path / "run")
    assert phase == pytest.approx([shape(i) for i in range(2, 12)], abs=0.2e-12)
    assert list(count) == [32] * 9
    write_closed_run(tmp_path / "short", shape, 105.4e-9)
    with pytest.raises(lockmeas.LockError, match="9 cycles"):
        cycles.run_table(tmp_path / "short")

"""Fit and reference buffer state of the settling run on signals with known answers."""
import numpy as np
import pytest

from trisco import fit, settle
from trisco.waves import WaveError

FREQ = {"band_0": 2.91e9, "band_15": 3.52e9, "base": 3.19e9, "acq_low": 3.175e9, "gear_b_late": 3.1905e9, "gear_b_early": 3.1895e9,
        "dac_high": 3.195e9}
VFINE = {"base": 0.59, "dac_high": 0.73}


def bank(code, f_low=2.9e9, f_high=3.5e9):
    """Frequency of a coarse code with 1/f^2 straight in the code."""
    return (f_low ** -2 + code / 15 * (f_high ** -2 - f_low ** -2)) ** -0.5


@pytest.mark.parametrize("code", [3, 9, 12])
def test_nearest_band_rising_bank(code):
    print(f"checking the band search on a bank that rises, 3.2 GHz at code {code}")
    low, high = 3.2e9 ** -2 - code / 15 * (3.5e9 ** -2 - 2.9e9 ** -2), None
    f_low = low ** -0.5
    f_high = (low + (3.5e9 ** -2 - 2.9e9 ** -2)) ** -0.5
    assert fit.nearest_band(f_low, f_high) == code


def test_nearest_band_falling_bank():
    print("checking the band search on a bank that falls with the code")
    f_low, f_high = bank(15), bank(0)
    target = bank(11)
    assert fit.nearest_band(f_low, f_high, target) == 15 - 11


def test_nearest_band_outside_or_garbled():
    print("checking that a bank that misses 3.2 GHz or has a dead end fails")
    with pytest.raises(ValueError, match="outside"):
        fit.nearest_band(3.3e9, 3.9e9)
    with pytest.raises(ValueError):
        fit.nearest_band(0.0, 3.5e9)
    with pytest.raises(ValueError):
        fit.nearest_band(3.2e9, 3.2e9)


def test_from_runs_gains():
    print("checking the gains from the short DCO runs")
    params = fit.from_runs(FREQ, VFINE, 0.89, 537e-12, 9)
    assert params["fnom"] == pytest.approx(3.19e9)
    assert params["kacq"] == pytest.approx(15e6 / 4)
    assert params["kvfine"] == pytest.approx(5e6 / 0.14)
    assert params["kgearb"] == pytest.approx(1e6)
    assert params["kband"] == pytest.approx(0.61e9 / 15)
    assert params["vfine_at"] == pytest.approx(0.59)
    assert params["acq_at"] == 32 and params["band_at"] == 9
    assert params["kgearc"] == 0 and params["kunit"] == 0
    assert params["div_delay"] == pytest.approx(537e-12, rel=1e-3, abs=0)


def test_from_runs_swapped_or_missing():
    print("checking that swapped gear B runs, a dead DAC or a missing run fail")
    swapped = {**FREQ, "gear_b_late": FREQ["gear_b_early"], "gear_b_early": FREQ["gear_b_late"]}
    with pytest.raises(ValueError, match="kgearb"):
        fit.from_runs(swapped, VFINE, 0.89, 537e-12, 9)
    swapped = {**FREQ, "acq_low": 3.205e9}
    with pytest.raises(ValueError, match="kacq"):
        fit.from_runs(swapped, VFINE, 0.89, 537e-12, 9)
    with pytest.raises(ValueError, match="vfine"):
        fit.from_runs(FREQ, {"base": 0.59, "dac_high": 0.59}, 0.89, 537e-12, 9)
    partial = dict(FREQ)
    del partial["acq_low"]
    with pytest.raises(ValueError, match="acq_low"):
        fit.from_runs(partial, VFINE, 0.89, 537e-12, 9)


def test_swing_of_a_sine():
    print("checking the swing of a 0.45 V sine")
    time = np.arange(0, 6e-9, 2e-12)
    tank = 0.45 * np.sin(2 * np.pi * 3.2e9 * time)
    assert fit.swing(time, tank, 3.8e-9, 5e-9) == pytest.approx(0.45, rel=1e-3)
    with pytest.raises(ValueError):
        fit.swing(time, tank, 7e-9, 8e-9)


def write_chain(path, delays, columns=None):
    """Divider waveforms whose stages follow the input by known delays."""
    step = 2e-12
    time = np.arange(0, 30e-9, step)
    period = 1 / 3.2e9
    names = ["v(inp,inn)", "v(xdut.clk1)", "v(xdut.clk2)", "v(xdut.clk4)", "v(div)", "v(vdd)"]
    data = {"v(inp,inn)": 0.25 * np.sin(2 * np.pi * time / period), "v(vdd)": 1.2 + 0 * time}
    start = 0.0
    for name, ratio, delay in zip(names[1:5], (1, 2, 4, 32), delays):
        start += delay
        phase = ((time - start) / (ratio * period)) % 1
        data[name] = np.where((time > start) & (phase < 0.5), 1.2, 0.0)
    names = columns or names
    table = np.column_stack([time] + [data[name] for name in names])
    header = "time " + " ".join(names)
    np.savetxt(path, table, header=header, comments="")


def test_divider_delay_sums_the_stages(tmp_path):
    print("checking the divider delay through four stages of 40, 90, 110 and 250 ps")
    path = tmp_path / "div_waves.txt"
    write_chain(path, (40e-12, 90e-12, 110e-12, 250e-12))
    assert fit.divider_delay(path) == pytest.approx(490e-12, abs=3e-12)


def test_divider_delay_garbled(tmp_path):
    print("checking that a missing column or a dead divider fails")
    path = tmp_path / "div_waves.txt"
    write_chain(path, (40e-12, 90e-12, 110e-12, 250e-12),
                ["v(inp,inn)", "v(xdut.clk1)", "v(xdut.clk2)", "v(div)", "v(vdd)"])
    with pytest.raises(WaveError, match="missing"):
        fit.divider_delay(path)
    write_chain(path, (40e-12, 90e-12, 110e-12, 40e-9))
    with pytest.raises(WaveError, match="fewer than two"):
        fit.divider_delay(path)


def rail_run(start, final=1.098, tau=400e-9, stop=150e-9):
    """Samples of a rail that settles exponentially, with a second node riding on it."""
    time = np.arange(0, stop + 1e-12, 0.5e-9)
    rail = final + (start - final) * np.exp(-time / tau)
    wave = {node: 0.5 + 0 * time for node in settle.REF_NODES}
    wave["vddf"] = rail
    wave["sbi"] = 0.3 * rail
    return time, wave


def test_running_state_finds_the_rest_value():
    print("checking the rail's rest value from runs that start below and above it")
    natural, started = rail_run(1.081), rail_run(1.110)
    state = settle.running_state(natural, started)
    assert state["vddf"] == pytest.approx(1.098, abs=2e-4)
    assert state["sbi"] == pytest.approx(0.3 * 1.098, abs=1e-4)
    assert state["vb1"] == pytest.approx(0.5)
    print("checking the same runs in the other order, and both below the rest value")
    assert settle.running_state(started, natural)["vddf"] == pytest.approx(1.098, abs=2e-4)
    state = settle.running_state(rail_run(1.081), rail_run(1.090))
    assert state["vddf"] == pytest.approx(1.098, abs=5e-4)


def test_running_state_rejects_runs_that_do_not_settle():
    print("checking that equal runs, diverging runs or a short run fail")
    with pytest.raises(WaveError):
        settle.running_state(rail_run(1.081), rail_run(1.081))
    time, low = rail_run(1.081)
    _, high = rail_run(1.110)
    high = {**high, "vddf": high["vddf"] + 1e-4 * time / 1e-9}
    with pytest.raises(WaveError):
        settle.running_state((time, low), (time, high))
    with pytest.raises(WaveError, match="too short"):
        settle.running_state(rail_run(1.081, stop=15e-9), rail_run(1.110, stop=15e-9))


def test_gear_b_held():
    print("checking that a run reaching gear C fails")
    settle.held_gear_b(np.array([0.0, 1.2, 3.6, 3.6]), 1.2)
    with pytest.raises(WaveError, match="state 4"):
        settle.held_gear_b(np.array([3.6, 4.8]), 1.2)


def test_edge_drift():
    print("checking the drift of reference edges that move 6 ps after the release")
    ref = 2.5e-9 + 10e-9 * np.arange(60) + np.linspace(0, 6e-12, 60)
    first = int(np.count_nonzero(ref <= settle.RELEASE))
    assert settle.edge_drift(ref) == pytest.approx(6e-12 * (59 - first) / 59, rel=0.01, abs=0)
    assert settle.edge_drift(2.5e-9 + 10e-9 * np.arange(60)) < 1e-15
    with pytest.raises(WaveError):
        settle.edge_drift(ref[:1])


def test_sample_nodes_reads_either_deck(tmp_path):
    print("checking the buffer's nodes from the settling deck's and its own names")
    time = np.arange(0, 5) * 1e-9
    for prefix in ("xpll.xref.", "xref."):
        names = [f"v({prefix}{node})" for node in settle.REF_NODES]
        table = np.column_stack([time] + [time * 0 + k for k in range(len(names))])
        np.savetxt(tmp_path / settle.REF_WAVES, table, header="time " + " ".join(names),
                   comments="")
        _, wave = settle.sample_nodes(tmp_path, prefix)
        assert wave["vddc"][0] == 1 and wave["sbi"][0] == 5
    with pytest.raises(WaveError, match="missing"):
        settle.sample_nodes(tmp_path, "xpll.xref.")
    with pytest.raises(WaveError, match="no waveform"):
        settle.sample_nodes(tmp_path / "none", "xref.")


@pytest.mark.parametrize("start, final", [(1.081, 1.098), (1.054, 1.040)])
def test_rail_start_lands_beyond_the_rest_value(start, final):
    print(f"checking the second run's rail for a rail heading from {start} to {final} V")
    natural = rail_run(start, final, stop=200e-9)
    guess = settle.rail_start(natural)
    now = final + (start - final) * np.exp(-0.5)
    assert (guess["vddf"] - final) * (now - final) < 0
    assert guess["vb1"] == pytest.approx(0.5)
    print("checking that the two runs then give the rest value")
    time = np.arange(0, 80e-9 + 1e-12, 0.5e-9)
    started = {node: guess[node] + 0 * time for node in settle.REF_NODES}
    started["vddf"] = final + (guess["vddf"] - final) * np.exp(-time / 400e-9)
    started["sbi"] = 0.3 * started["vddf"]
    state = settle.running_state(natural, (time, started))
    assert state["vddf"] == pytest.approx(final, abs=2e-4)


def test_rail_start_of_a_settled_rail():
    print("checking that a settled rail still gets a second run 5 mV away")
    guess = settle.rail_start(rail_run(1.098, 1.098))
    assert abs(guess["vddf"] - 1.098) == pytest.approx(5e-3)


def test_dither_offset():
    print("checking the dithered mean against the target, both signs")
    time = np.arange(0, 200e-9, 0.1e-9)
    vfine = 0.62 - 0.007 * (1 - np.exp(-time / 55e-9)) + 0.003 * np.sin(2 * np.pi * 1e8 * time)
    assert settle.dither_offset(time, vfine, 0.62) == pytest.approx(-0.0067, abs=2e-4)
    assert settle.dither_offset(time, 1.24 - vfine, 0.62) == pytest.approx(0.0067, abs=2e-4)
    with pytest.raises(WaveError, match="too short"):
        settle.dither_offset(time[:500], vfine[:500], 0.62)

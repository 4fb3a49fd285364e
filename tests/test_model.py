"""Parameter file and SystemVerilog model figures of the model bench."""
import pytest

from trisco import model


def full_parameters():
    params = {name: 1.0 for name in model.PARAMETERS}
    params["corner"] = "typ"
    params["k_acq"] = 3.79e6
    params["tdc_step"] = 0.5e-9
    return params


def test_parameter_file_has_every_name_once(tmp_path):
    print("checking the parameter file's names and values")
    path = tmp_path / "params.txt"
    model.write_parameters(path, full_parameters(), "typ")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == model.PARAMETERS
    assert all(len(row) == 2 for row in rows)
    values = dict(rows)
    assert values["corner"] == "typ"
    assert float(values["k_acq"]) == pytest.approx(3.79e6)
    assert float(values["tdc_step"]) == pytest.approx(0.5e-9)


def test_parameter_file_refuses_a_gap(tmp_path):
    print("checking that a missing parameter fails")
    params = full_parameters()
    del params["push_core"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", params, "typ")


def test_acquisition_uses_the_logic_shifts():
    print("checking the acquisition figures from the logic's shifts")
    figures = model.acquisition(full_parameters())
    assert figures["acq_gain"] == pytest.approx(3.79e6 / (1e8 * 3.2e9 * 0.5e-9))
    assert 55 < figures["acq_pm_deg"] < 75
    assert 1.5 < figures["acq_bw_mhz"] < 3.5


def test_sv_figures():
    print("checking the model runner's figures, with others and garbage left out")
    text = "\n".join(["model: corner typ", "model.lock_time_us = 6.250", "model.case.capture = 1",
                      "model.bb_bw_mhz = 4.5x", "acq_bw_mhz = 2.5", "sij_pp_ps = 1.75"])
    assert model.sv_figures(text) == {"lock_time_us": 6.25, "sij_pp_ps": 1.75}

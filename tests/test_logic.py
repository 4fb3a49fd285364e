"""Logic bench log reading"""
import pathlib

import pytest

from trisco import logic

CASES = pathlib.Path(__file__).parent / "cases"


def test_counts_and_failed_cases():
    print("a log with three cases, two of them failed")
    text = (CASES / "logic_bench_failed.log").read_text()
    assert logic.summary(text, ["logic_cases", "logic_failures"]) == {"logic_cases": 3, "logic_failures": 3}
    assert logic.failed_cases(text) == ["reference_lost_in_lock", "band_search_fails"]


def test_names_kept_apart():
    print("cases and failures in the other order")
    text = "logic_failures 5\nlogic_cases 9\n"
    assert logic.summary(text, ["logic_cases", "logic_failures"]) == {"logic_cases": 9, "logic_failures": 5}


def test_garbled_count_fails():
    print("a count that is not a number")
    text = (CASES / "logic_bench_garbled.log").read_text()
    with pytest.raises(logic.LogicError, match="logic_failures"):
        logic.summary(text, ["logic_cases", "logic_failures"])


def test_missing_line_fails():
    print("a log that stops before its summary")
    with pytest.raises(logic.LogicError, match="reset_unknown"):
        logic.summary("reset_detector ok\n", ["reset_unknown"])


def test_repeated_line_fails():
    print("a figure printed twice")
    with pytest.raises(logic.LogicError, match="twice"):
        logic.summary("driver_failures 0\ndriver_failures 2\n", ["driver_failures"])


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    print("iverilog absent")
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    monkeypatch.setattr("sys.argv", ["logic", "--dir", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "not installed" in captured.err
    assert " = " not in captured.out


def test_missing_model_fails(tmp_path, monkeypatch):
    print("a tree without the loop model")
    (tmp_path / "model" / "sv").mkdir(parents=True)
    (tmp_path / "model" / "sv" / "dco_model.sv").write_text("module dco_model; endmodule\n")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.LogicError, match="model_params.sv"):
        logic.models()


def test_model_order():
    print("the parameter package first, the model's own harness left out")
    files = logic.models()
    assert files[0] == "model/sv/model_params.sv"
    assert "model/sv/loop_harness.sv" not in files
    assert "model/sv/dco_model.sv" in files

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


def test_core_checks_and_names():
    print("a core log with 149 checks passed and 2 failed")
    text = (CASES / "logic_core_failed.log").read_text()
    assert logic.checks(text) == (149, 2)
    assert logic.failed_checks(text) == ["held edge at code 0 locks without a code of +-1 first",
                                         "no lock 2 MHz off, runs of 25, TDC step 0.79 ns"]


def test_core_counts_kept_apart():
    print("failed larger than passed")
    assert logic.checks("3 passed, 40 failed\n") == (3, 40)


def test_core_summary_missing_fails():
    print("a core log cut before its summary")
    with pytest.raises(logic.LogicError, match="no 'N passed"):
        logic.checks("reset\nPASS unknown outputs are detected before reset\n")


def test_core_summary_garbled_fails():
    print("a core summary that is not a count")
    with pytest.raises(logic.LogicError, match="no 'N passed"):
        logic.checks("15O passed, 0 failed\n")


def test_core_summary_twice_fails():
    print("two core summaries")
    with pytest.raises(logic.LogicError, match="more than one"):
        logic.checks("10 passed, 0 failed\n10 passed, 1 failed\n")

# ----------------------------------------------------------------------------
# test_ctrl_logic.py    tests of the davgate_ctrl bench runner
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_logic", ROOT / "benches" / "ctrl_logic.py")
ctrl_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_logic)

FINISHED = "benches/ctrl_bench.sv:438: $finish called at 17195000 (1ps)\n"


def test_known_count():
    text = "ctrl_bench: 3344 checks\nfailures = 12\n" + FINISHED
    assert ctrl_logic.read_count(text, "failures") == 12
    assert ctrl_logic.read_count("unknown_outputs = 0\n" + FINISHED, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nbenches/ctrl_bench.sv:438: $stop called at 100 (1ps)\n",
    FINISHED,
    "failures = \n" + FINISHED,
    "failures = -1\n" + FINISHED,
    "failures = 2.5\n" + FINISHED,
    "failures = x\n" + FINISHED,
    "failures = 0\nfailures = 0\n" + FINISHED,
    "unknown_outputs = 0\n" + FINISHED,
    "",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(ctrl_logic.BenchError):
        ctrl_logic.read_count(text, "failures")


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_logic.main(["bench"]) != 0


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\"); $finish; endmodule\n")
    with pytest.raises(ctrl_logic.BenchError):
        ctrl_logic.simulate("broken", [source], tmp_path)


def test_run_without_finish_fails(tmp_path):
    source = tmp_path / "unfinished.sv"
    source.write_text("module unfinished; initial $display(\"failures = 0\"); endmodule\n")
    text = ctrl_logic.simulate("unfinished", [source], tmp_path)
    with pytest.raises(ctrl_logic.BenchError):
        ctrl_logic.read_count(text, "failures")


def test_bench_passes(tmp_path, capsys):
    assert ctrl_logic.main(["bench", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"


def test_reset_passes(tmp_path, capsys):
    assert ctrl_logic.main(["reset", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 0"

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reset_test  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "reset_test.py"


# log parsing

def test_clean_log():
    counts = reset_test.parse_log((CASES / "reset_clean.log").read_text())
    assert counts == {"checks": 26, "setup_errors": 0, "wrong_outputs": 0, "unknown_outputs": 0}


def test_unknown_outputs_are_counted_from_the_summary():
    counts = reset_test.parse_log((CASES / "reset_tone_unknown.log").read_text())
    assert counts["unknown_outputs"] == 2
    assert counts["wrong_outputs"] == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("reset test done\n", ""),
    lambda text: text.replace("unknown_outputs = 0\n", ""),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = x"),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0"),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = 4"),
    lambda text: text.replace("checks = 26", "checks = 0"),
    lambda text: text.replace("setup_errors = 0", "setup_errors = 1"),
    lambda text: "",
])
def test_broken_logs_fail(change):
    text = change((CASES / "reset_clean.log").read_text())
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_log(text)


def test_summary_after_the_end_marker_is_not_read():
    text = (CASES / "reset_clean.log").read_text().replace("unknown_outputs = 0\nreset test done", "reset test done\nunknown_outputs = 0")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_log(text)


# whole runs in Icarus

def run_script(tmp_path, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env, capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_port_as_built(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": "0", "wrong_outputs": "0"}


def test_enable_without_reset_is_one_unknown_output(tmp_path):
    source = (ROOT / "rtl" / "test_port.sv").read_text()
    changed = source.replace("            tone_en <= 1'b0;\n", "")
    assert changed != source
    (tmp_path / "test_port.sv").write_text(changed)
    result = run_script(tmp_path, "--rtl", str(tmp_path / "test_port.sv"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == "1"


def test_synchronous_reset_leaves_every_output_unknown(tmp_path):
    source = (ROOT / "rtl" / "test_port.sv").read_text()
    changed = source.replace(" or negedge rst_n)", ")")
    assert changed.count("always_ff @(posedge") == 2 and "negedge" not in changed
    (tmp_path / "test_port.sv").write_text(changed)
    result = run_script(tmp_path, "--rtl", str(tmp_path / "test_port.sv"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == "3"


def test_compile_error_fails(tmp_path):
    (tmp_path / "test_port.sv").write_text((ROOT / "rtl" / "test_port.sv").read_text().replace("endmodule", ""))
    result = run_script(tmp_path, "--rtl", str(tmp_path / "test_port.sv"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_source_fails(tmp_path):
    result = run_script(tmp_path, "--rtl", str(tmp_path / "none.sv"))
    assert result.returncode != 0
    assert result.stdout == ""

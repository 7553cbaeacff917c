import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import sequencer

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches/sequencer.py"
RUN = ROOT / "build/sequencer"
FAULT = ROOT / "tests/faults/sequencer_late_ready.patch"
COPIED = [
    "benches/sequencer.py",
    "benches/tb_sequencer.sv",
    "benches/tb_sequencer_reset.sv",
    sequencer.TABLE,
    *sequencer.SOURCES,
]


def run_runner(runner, folder, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(runner)], capture_output=True, text=True, env=env, timeout=900)


def test_real_rtl_passes():
    result = run_runner(RUNNER, RUN / "real")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nreset_unknown_outputs = 0\n", result.stdout + result.stderr


def test_known_answer(tmp_path):
    log = tmp_path / "tb_sequencer.log"
    log.write_text("FAIL one/s+1 rise CLAMP expected 0 got 1 at 106.0 ns\nfailures = 17\nfinished\n")
    assert sequencer.log_figure(log, "failures") == 17
    assert sequencer.figure("reset_unknown_outputs = 0\nfinished\n", "reset_unknown_outputs") == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(sequencer.BenchError, match="missing log"):
        sequencer.log_figure(tmp_path / "absent.log", "failures")


@pytest.mark.parametrize("text", [
    "",
    "failures = 3\n",
    "finished\n",
    "failures = 3x\nfinished\n",
    "failures = -3\nfinished\n",
    "failures =\nfinished\n",
    "failures= 3\nfinished\n",
    "failures = 1\nfailures = 0\nfinished\n",
    "failures = 2\nfinis\n",
], ids=["empty", "unfinished", "no figure", "suffix", "negative", "no value", "spacing", "twice", "cut"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "tb_sequencer.log"
    log.write_text(text)
    with pytest.raises(sequencer.BenchError):
        sequencer.log_figure(log, "failures")


def test_binary_log_fails(tmp_path):
    log = tmp_path / "tb_sequencer.log"
    log.write_bytes(b"failures = 0\n\xff\xfe\nfinished\n")
    with pytest.raises(sequencer.BenchError, match="not text"):
        sequencer.log_figure(log, "failures")


def test_missing_tool_fails(tmp_path):
    result = run_runner(RUNNER, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog is not on PATH" in result.stderr


def test_bench_catches_late_ready():
    copy = RUN / "fault"
    shutil.rmtree(copy, ignore_errors=True)
    for name in COPIED:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    subprocess.run(
        ["patch", "--batch", "--forward", "-s", "-p1", "-d", str(copy), "-i", str(FAULT)],
        check=True, timeout=60,
    )
    assert (copy / "rtl/rf_sleep_sequencer.sv").read_text() != (ROOT / "rtl/rf_sleep_sequencer.sv").read_text()

    result = run_runner(copy / "benches/sequencer.py", copy / "run")
    assert result.returncode == 0, result.stderr
    failures = sequencer.figure(result.stdout + "finished\n", "failures")
    assert failures > 0, result.stdout

    # the first miss is MAIN_ON at the first wake
    log = (copy / "run/tb_sequencer.log").read_text()
    first = next(line for line in log.splitlines() if line.startswith("FAIL "))
    assert first.startswith("FAIL wake/w+1 rise MAIN_ON"), log

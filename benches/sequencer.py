#!/usr/bin/env python3
"""Sleep sequencer benches in Icarus around the timed model."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/rf16x16_model.sv", "rtl/rf_sleep_sequencer.sv"]
TABLE = "tests/cases/sequencer_model.txt"
BENCHES = [("tb_sequencer", "failures"), ("tb_sequencer_reset", "reset_unknown_outputs")]

# both benches end at their own $finish within seconds; the guard only stops a hung simulator
GUARD_SECONDS = 600


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def figure(text, name):
    lines = text.splitlines()
    if "finished" not in lines:
        raise BenchError("the log has no 'finished' line, so the bench did not reach its end")
    mentions = [line for line in lines if re.match(rf"{name}\b", line)]
    if len(mentions) != 1:
        raise BenchError(f"the log has {len(mentions)} lines for {name}, exactly one expected")
    match = re.fullmatch(rf"{name} = (\d+)", mentions[0])
    if not match:
        raise BenchError(f"garbled line in the log: {mentions[0]!r}")
    return int(match.group(1))


def log_figure(path, name):
    try:
        text = pathlib.Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError as error:
        raise BenchError(f"missing log {path}") from error
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} is not text: {error}") from error
    try:
        return figure(text, name)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from error


def run(bench, name, folder):
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    command = [tool("iverilog"), "-g2012", "-s", bench, "-o", str(image), str(ROOT / "benches" / f"{bench}.sv")]
    compiled = subprocess.run(
        command + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True, timeout=GUARD_SECONDS,
    )
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench} does not compile:\n{compiled.stdout}{compiled.stderr}")

    try:
        result = subprocess.run(
            [tool("vvp"), "-n", str(image), f"+table={ROOT / TABLE}"],
            capture_output=True, timeout=GUARD_SECONDS, cwd=folder,
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{bench} still ran after {GUARD_SECONDS} s") from error
    log.write_bytes(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp ended {bench} with status {result.returncode}, see {log}")
    return log_figure(log, name)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    figures = [(name, run(bench, name, folder)) for bench, name in BENCHES]
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Draws the datasheet's plots from the folder of one whole signoff run of signoff/regfile.toml."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import characterize  # noqa: E402
from simulate import parse_wrdata  # noqa: E402
from post import READ_PATH  # noqa: E402
from stimulus import READ_EDGES, edge_ns  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 110


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def read_waves(run, out):
    columns = parse_wrdata((run / "spec/read/ss_cold/read_path.txt").read_text(), READ_PATH)
    start, stop = edge_ns(READ_EDGES[0]) - 1.0, edge_ns(READ_EDGES[2])
    times = [time * 1e9 for time in columns[0]]
    window = [index for index, time in enumerate(times) if start <= time <= stop]
    figure, axes = plt.subplots(figsize=SIZE)
    shown = {"clk": "CLK", "xdut.rwl0": "RWL0", "xdut.rwl15": "RWL15", "xdut.rbl0": "RBL0", "xdut.sae": "SAE",
             "xdut.dout0": "DOUT0", "rdata0": "RDATA0"}
    for name, values in zip(READ_PATH, columns[1:]):
        if name in shown:
            axes.plot([times[index] for index in window], [values[index] for index in window], label=shown[name], linewidth=1.2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Reads of words 15 and 0, ss_cold, extracted column")
    axes.legend(ncol=4, fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    finish(figure, out / "read_ss_cold.png")


def wake_current(run, out):
    # the ss_cold run, the wake row's corner; the run at ff, -40 C reaches no sleep point
    folder = run / "spec/wake/ss_cold"
    if not folder.is_dir():
        raise SystemExit(f"no ss_cold run of bench wake under {run / 'spec/wake'}")
    names = ["clk", "sleep", "i(vmacro)", "footer_a"] + [f"rdata{bit}" for bit in range(16)]
    columns = parse_wrdata((folder / "wake_waves.txt").read_text(), names, vectors=["footer_a"])
    times = [time * 1e9 for time in columns[0]]
    # from the edge before the release to the first access
    window = [index for index, time in enumerate(times) if edge_ns(2) <= time <= edge_ns(5) + 0.5]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([times[index] for index in window], [-columns[3][index] * 1e3 for index in window], label="supply (VDD)")
    axes.plot([times[index] for index in window], [abs(columns[4][index]) * 1e3 for index in window], label="footer")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mA")
    axes.set_title(f"Wake from the sleep point, {folder.name}, extracted column")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, out / "wake_current.png")


def margin_samples(run, out):
    values = []
    for log in sorted((run / "spec/margin").glob("ff_hot_sample_*/run.log")):
        found = [line.split("=")[1] for line in log.read_text(errors="replace").splitlines() if line.startswith("margin_mv =")]
        if len(found) != 1:
            raise SystemExit(f"{log} has {len(found)} margin_mv lines")
        values.append(float(found[0]))
    values.sort()
    if len(values) < 2:
        raise SystemExit("fewer than two margin samples")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(range(1, len(values) + 1), values, "o", markersize=4)
    axes.axhline(100, color="tab:red", linewidth=1, label="limit after 3 sigma")
    axes.set_xlabel("sample, sorted")
    axes.set_ylabel("margin (mV)")
    axes.set_title(f"Read margin by mismatch sample, ff_hot, {len(values)} samples")
    axes.set_ylim(0, max(values) * 1.15)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, out / "margin_samples.png")


def device_curves(out, build):
    # read stack at ff, 100 C and the sense pair at ss, -40 C, as sized
    cases = [
        ("nfet_01v8", "ff", 100, 0.15, "read stack, ff 100 C", 1.8),
        ("nfet_01v8", "ss", -40, 0.3, "sense pair, ss -40 C", 1.194),
    ]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for device, corner, temperature, length, label, bias in cases:
        curves = characterize.characterize(device, corner, temperature, run_root=str(build))
        curve = next(item for item in curves if abs(item.length - length) < 1e-9)
        line, = left.plot(curve.vgs, curve.gm_over_id, label=f"{label}, L {length} um")
        right.plot(curve.vgs, curve.gain, label=f"{label}, L {length} um", color=line.get_color())
        for axes in (left, right):
            axes.axvline(bias, color=line.get_color(), linestyle=":", linewidth=1)
    left.set_xlabel("V_GS (V)")
    left.set_ylabel("g_m/I_D (1/V)")
    right.set_xlabel("V_GS (V)")
    right.set_ylabel("g_m/g_ds")
    right.set_yscale("log")
    right.set_title("dotted: bias in the macro", fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    finish(figure, out / "device_curves.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="out folder of signoff run signoff/regfile.toml, e.g. build/signoff/regfile")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--char-root", default=str(ROOT / "build/char"))
    args = parser.parse_args()
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    read_waves(run, out)
    wake_current(run, out)
    margin_samples(run, out)
    device_curves(out, pathlib.Path(args.char_root))


if __name__ == "__main__":
    main()

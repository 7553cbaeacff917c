#!/usr/bin/env python3

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURE_RANGE = (-40.0, 100.0)
LENGTHS = (0.15, 0.3, 0.6, 1.2)
WIDTH = 1.0
VDD = 1.8
VDS = VDD / 2
VGS_STEP = 0.005
VDS_STEP = 0.01
PRINT_STEP = 0.05

# fraction of the peak g_m slope that still counts as the linear part
LINEAR_SLOPE_FRACTION = 0.9
# g_m has merged with the line while it stays within this fraction of itself
MERGE_TOLERANCE = 0.05

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"


class CharacterizationError(Exception):
    pass


class RequestError(CharacterizationError):
    pass


class SweepError(CharacterizationError):
    pass


@dataclass
class Regions:
    u_th: float
    u_ws: float
    u_sv: float
    gm_peak: float
    gm_peak_at_end: bool
    slope: float
    intercept: float


@dataclass
class Curves:
    length: float
    vgs: np.ndarray
    drain_current: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray
    vdsat: np.ndarray

    @property
    def gain(self):
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(self.gds > 0, self.gm / self.gds, np.nan)

    @property
    def unity_gain_frequency(self):
        return self.gm / (2 * math.pi * self.cgg)

    @property
    def gm_over_id(self):
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(self.drain_current > 0, self.gm / self.drain_current, np.nan)


# region bounds

def region_bounds(vgs, gm):
    """U_th, U_ws and U_sv by the construction of Manolov, "Performance investigation of deep and
    ultra-deep submicron CMOS transistors in analog circuit design", section "Examination of basic
    performance parameters of ultra-deep submicron CMOS versus gate-source biasing voltage"."""
    vgs = np.asarray(vgs, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if vgs.ndim != 1 or vgs.shape != gm.shape:
        raise SweepError(f"V_GS and g_m must be equal 1-D arrays, got {vgs.shape} and {gm.shape}")
    if vgs.size < 10:
        raise SweepError(f"a sweep of {vgs.size} points is too short for the construction")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(gm))):
        raise SweepError("V_GS or g_m holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("V_GS must rise strictly through the sweep")

    peak = int(np.argmax(gm))
    gm_peak = float(gm[peak])
    if gm_peak <= 0:
        raise SweepError("g_m never rises above zero")

    # linear part: contiguous run around the steepest point below the peak
    slope = np.gradient(gm, vgs)
    steepest = int(np.argmax(slope[:peak + 1]))
    if slope[steepest] <= 0:
        raise SweepError("g_m does not rise anywhere below its peak")
    floor = LINEAR_SLOPE_FRACTION * slope[steepest]
    low = steepest
    while low > 0 and slope[low - 1] >= floor:
        low -= 1
    high = steepest
    while high < peak and slope[high + 1] >= floor:
        high += 1
    if high - low < 2:
        raise SweepError(
            f"g_m has no linear part: fewer than 3 points near V_GS={vgs[steepest]:.3f} V "
            f"are within {LINEAR_SLOPE_FRACTION:.0%} of the steepest slope")

    line_slope, line_intercept = np.polyfit(vgs[low:high + 1], gm[low:high + 1], 1)
    line = line_slope * vgs + line_intercept

    # walk down from the linear part until g_m leaves the line
    merged = low
    while merged > 0:
        below = merged - 1
        if gm[below] <= 0 or abs(gm[below] - line[below]) > MERGE_TOLERANCE * gm[below]:
            break
        merged = below

    regions = Regions(
        u_th=float(-line_intercept / line_slope),
        u_ws=float(vgs[merged]),
        u_sv=float((gm_peak - line_intercept) / line_slope),
        gm_peak=gm_peak,
        gm_peak_at_end=peak == vgs.size - 1,
        slope=float(line_slope),
        intercept=float(line_intercept),
    )
    if not regions.u_th < regions.u_ws < regions.u_sv:
        raise SweepError(
            f"region bounds out of order: U_th={regions.u_th:.3f} V, "
            f"U_ws={regions.u_ws:.3f} V, U_sv={regions.u_sv:.3f} V")
    return regions


# sweep text

def parse_sweep(text, points, names=()):
    """Columns of an ngspice wrdata file with vector names, by name."""
    if not text.strip():
        raise SweepError("the sweep output is empty")
    if not text.endswith("\n"):
        raise SweepError("the sweep output is truncated: its last line has no end")
    lines = text.splitlines()
    header = lines[0].split()
    if len(header) < 2 or len(set(header)) != len(header) or any(is_number(name) for name in header):
        raise SweepError(f"the sweep header is not a list of distinct vector names: {lines[0]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"the sweep output lacks the column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(
                f"sweep line {number} has {len(fields)} fields where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"sweep line {number} holds a field that is not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"sweep line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise SweepError(f"the sweep output has {len(rows)} points where {points} were run")

    table = np.array(rows, dtype=float)
    return {name: table[:, column] for column, name in enumerate(header)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# kit

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RequestError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return pathlib.Path(root)


def model_bins(models_text, device):
    """(lmin, lmax, wmin, wmax) in um of every model bin behind the device."""
    match = re.search(
        rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
        models_text, re.M | re.S)
    if not match:
        raise RequestError(f"the kit has no subcircuit sky130_fd_pr__{device}")
    model = match.group(1)
    bins = []
    for card in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\s*\n((?:\+.*\n)+)",
                            models_text, re.M | re.I):
        fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", card.group(1)))
        try:
            bins.append(tuple(float(fields[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
        except KeyError as error:
            raise RequestError(f"a bin of {model} has no {error.args[0]}")
    if not bins:
        raise RequestError(f"the kit has no model bins for {model}")
    return model, bins


def modelled_lengths(bins, width):
    """Merged (lmin, lmax) spans in um that the bins cover at this width."""
    spans = sorted((lmin, lmax) for lmin, lmax, wmin, wmax in bins
                   if wmin - 1e-9 <= width <= wmax + 1e-9)
    if not spans:
        raise RequestError(f"the kit models no length at W={width:g} um")
    merged = [list(spans[0])]
    for lmin, lmax in spans[1:]:
        if lmin <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], lmax)
        else:
            merged.append([lmin, lmax])
    return [tuple(span) for span in merged]


def check_request(device, corner, temperature, lengths, width=WIDTH, models_text=None):
    """Raises RequestError before any simulation.

    Returns the lengths to sweep and a line that says where they start. With
    no lengths given, the standard list starts at the shortest modelled one.
    """
    if device not in DEVICES:
        raise RequestError(f"unknown device '{device}': use one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise RequestError(f"unknown corner '{corner}': use one of {', '.join(CORNERS)}")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) \
            or not math.isfinite(temperature):
        raise RequestError(f"temperature '{temperature}' is not a number: use -40 to 100 C")
    low, high = TEMPERATURE_RANGE
    if not low <= temperature <= high:
        raise RequestError(f"temperature {temperature:g} C is outside {low:g} to {high:g} C")
    if models_text is None:
        models = pdk_root() / MODELS
        if not models.is_file():
            raise RequestError(f"the kit's device models are missing: {models}")
        models_text = models.read_text()
    model, bins = model_bins(models_text, device)
    spans = modelled_lengths(bins, width)
    shortest = spans[0][0]

    if lengths is None:
        lengths = [shortest] + [length for length in LENGTHS if length > shortest + 1e-9]
    if not lengths:
        raise RequestError("no channel length given")
    for length in lengths:
        if not any(lmin - 1e-9 <= length <= lmax + 1e-9 for lmin, lmax in spans):
            raise RequestError(
                f"{device} has no model for L={length:g} um at W={width:g} um: "
                f"{model} covers " + ", ".join(f"{lmin:g} to {lmax:g}" for lmin, lmax in spans) + " um")
    start = min(lengths)
    if abs(start - shortest) < 1e-9:
        note = (f"{device}: L from {start:g} um, the shortest length the kit models "
                f"({model} bins at W={width:g} um)")
    else:
        note = f"{device}: L from {start:g} um as asked, the kit models from {shortest:g} um ({model})"
    return list(lengths), note


# deck

def instance(device, index):
    return f"@m.xl_{index}.msky130_fd_pr__{device}"


def write_deck(device, corner, temperature, lengths, width, vds, library, vsb=0.0):
    kind = DEVICES[device]
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    sweep_points = round(VDD / VGS_STEP) + 1
    lines = [
        f"generated by char/characterize.py: {device} at {corner}, {temperature:g} C",
        f".lib \"{library}\" {corner}",
        f".temp {temperature:g}",
        # tight tolerances because g_m and g_ds are differences of the drain current
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15",
    ]
    if kind == "n":
        lines += ["vsource s 0 0", "vgs g s 0", f"vds d s {vds:g}", f"vsb s b {vsb:g}"]
    else:
        lines += [f"vsource s 0 {VDD:g}", "vgs s g 0", f"vds s d {vds:g}", f"vsb b s {vsb:g}"]
    for index, length in enumerate(lengths, start=1):
        if kind == "n":
            lines.append(f"vmeasure_{index} d d_{index} 0")
        else:
            lines.append(f"vmeasure_{index} d_{index} d 0")
        lines.append(
            f"xl_{index} d_{index} g s b sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    saves = ["v(g)", "v(d)", "v(s)"]
    lets = []
    names = ["v_gs", "v_ds"]
    if kind == "n":
        lets += ["let v_gs = v(g) - v(s)", "let v_ds = v(d) - v(s)"]
    else:
        lets += ["let v_gs = v(s) - v(g)", "let v_ds = v(s) - v(d)"]
    for index in range(1, len(lengths) + 1):
        device_path = instance(device, index)
        quantities = [f"{device_path}[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo", "vdsat")]
        saves += [f"i(vmeasure_{index})"] + quantities
        # bsim4 cgg leaves out the overlap capacitance, so it is added back
        lets += [
            f"let id_{index} = i(vmeasure_{index})",
            f"let cgg_{index} = " + " + ".join(quantities[:4]),
            f"let vdsat_{index} = abs({quantities[4]})",
        ]
        names += [f"id_{index}", f"cgg_{index}", f"vdsat_{index}"]

    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc vgs 0 {VDD:g} {VGS_STEP:g} vds {vds - VDS_STEP:g} {vds + VDS_STEP:g} {VDS_STEP:g}",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names, 3 * sweep_points


# simulation

LOG_ERRORS = re.compile(r"^\s*(error|fatal)|could not find a valid modelname|singular matrix|"
                        r"timestep too small|no convergence|unknown subckt", re.I | re.M)


def run_ngspice(deck, run_dir, name="char"):
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.sp").write_text(deck)
    log_path = run_dir / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text()
    problem = LOG_ERRORS.search(log_text)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {result.returncode}"
        raise CharacterizationError(f"ngspice failed in {run_dir} ({reason}), see {log_path}")
    return log_text


def sweep_curves(columns, lengths, vds):
    points = round(VDD / VGS_STEP) + 1
    vgs_grid = np.arange(points) * VGS_STEP
    vgs = columns["v_gs"].reshape(3, points)
    vds_values = columns["v_ds"].reshape(3, points)
    if not np.allclose(vgs, vgs_grid[None, :], atol=1e-9):
        raise SweepError("the V_GS column does not follow the swept grid")
    expected_vds = vds + VDS_STEP * np.array([-1.0, 0.0, 1.0])
    if not np.allclose(vds_values, expected_vds[:, None], atol=1e-9):
        raise SweepError("the V_DS column does not follow the swept grid")

    curves = []
    for index, length in enumerate(lengths, start=1):
        current = columns[f"id_{index}"].reshape(3, points)
        curves.append(Curves(
            length=length,
            vgs=vgs_grid,
            drain_current=current[1],
            gm=np.gradient(current[1], vgs_grid),
            gds=(current[2] - current[0]) / (2 * VDS_STEP),
            cgg=columns[f"cgg_{index}"].reshape(3, points)[1],
            vdsat=columns[f"vdsat_{index}"].reshape(3, points)[1],
        ))
    return curves


def characterize(device, corner, temperature, lengths=LENGTHS, width=WIDTH, vds=VDS, run_root="build/char",
                 vsb=0.0):
    library = pdk_root() / LIBRARY
    if not library.is_file():
        raise RequestError(f"the kit's combined model library is missing: {library}")
    deck, names, points = write_deck(device, corner, temperature, lengths, width, vds, library, vsb)
    run_dir = pathlib.Path(run_root) / run_name(device, corner, temperature, width, vds, vsb, lengths)
    run_ngspice(deck, run_dir)
    sweep_file = run_dir / "sweep.txt"
    if not sweep_file.is_file():
        raise SweepError(f"ngspice wrote no sweep output in {run_dir}")
    columns = parse_sweep(sweep_file.read_text(), points, names)
    return sweep_curves(columns, lengths, vds)


def run_name(device, corner, temperature, width, vds, vsb=0.0, lengths=LENGTHS):
    name = f"{device}_{corner}_{temperature:g}C"
    if width != WIDTH:
        name += f"_w{width:g}"
    if abs(vds - VDS) > 1e-9:
        name += f"_vds{vds:g}"
    if vsb:
        name += f"_vsb{vsb:.3f}"
    if list(lengths) != list(LENGTHS):
        name += "_l" + "_".join(f"{length:g}" for length in lengths)
    return name


# report

def engineering(value, digits=3):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def format_table(device, corner, temperature, curves, regions, width, vds, note, vsb=0.0):
    kind = DEVICES[device]
    gate, drain = ("V_GS", "V_DS") if kind == "n" else ("V_SG", "V_SD")
    out = []
    held = f"{drain}={vds:.2f} V" + (f" (VDD/2 of {VDD:g} V)" if abs(vds - VDS) < 1e-9 else "")
    out.append(f"{device} at {corner}, {temperature:g} C: W={width:g} um, {held}, "
               f"{gate} swept 0 to {VDD:g} V in {VGS_STEP * 1000:g} mV steps")
    if vsb:
        out.append(f"body {vsb:.3f} V {'below' if kind == 'n' else 'above'} the source")
    if kind == "p":
        out.append("pfet: every voltage and current is a magnitude (V_SG, V_SD, I_D out of the drain), "
                   "source and body at VDD")
    out.append(note)
    out.append("g_m and g_ds are differences of the terminal drain current, "
               "C_gg is the BSIM4 gate capacitance plus the overlaps, f_u = g_m/(2 pi C_gg)")
    stride = round(PRINT_STEP / VGS_STEP)
    for curve, bounds in zip(curves, regions):
        out.append("")
        out.append(f"L={curve.length:.2f} um")
        out.append(f"{gate + ' [V]':>9} {'I_D [uA]':>10} {'g_m [uS]':>10} {'g_m/I_D [1/V]':>14} "
                   f"{'g_m/g_ds':>9} {'f_u [GHz]':>10} {'V_dsat [V]':>11}")
        for point in range(0, curve.vgs.size, stride):
            out.append(
                f"{curve.vgs[point]:9.2f} {engineering(curve.drain_current[point] * 1e6):>10} "
                f"{engineering(curve.gm[point] * 1e6):>10} {engineering(curve.gm_over_id[point]):>14} "
                f"{engineering(curve.gain[point]):>9} {engineering(curve.unity_gain_frequency[point] * 1e-9):>10} "
                f"{curve.vdsat[point]:11.3f}")
    out.append("")
    for curve, bounds in zip(curves, regions):
        line = f"L={curve.length:.2f} um: U_th={bounds.u_th:.3f} V U_ws={bounds.u_ws:.2f} V U_sv={bounds.u_sv:.2f} V"
        if bounds.gm_peak_at_end:
            line += f" (g_m still rises at {gate}={VDD:g} V, so U_sv is a lower bound)"
        out.append(line)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Region characterization of a SKY130 core device.")
    parser.add_argument("--device", default="nfet_01v8_lvt", help=f"one of {', '.join(DEVICES)}")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(CORNERS)}")
    parser.add_argument("--temp", default="27", help="temperature in C, -40 to 100")
    parser.add_argument("--lengths", default=None, help="comma-separated channel lengths in um")
    parser.add_argument("--width", type=float, default=WIDTH, help="channel width in um")
    parser.add_argument("--vds", type=float, default=VDS, help="drain-source voltage magnitude in V")
    parser.add_argument("--vsb", type=float, default=0.0,
                        help="source-body voltage magnitude in V, reverse bias")
    parser.add_argument("--run-root", default="build/char", help="folder that holds the run folders")
    arguments = parser.parse_args(argv)

    try:
        try:
            temperature = float(arguments.temp)
        except ValueError:
            raise RequestError(f"temperature '{arguments.temp}' is not a number: use -40 to 100 C")
        lengths = None
        if arguments.lengths is not None:
            try:
                lengths = [float(value) for value in arguments.lengths.split(",") if value.strip()]
            except ValueError:
                raise RequestError(f"lengths '{arguments.lengths}' are not numbers in um")
        if not 0 < arguments.vds <= VDD:
            raise RequestError(f"V_DS {arguments.vds:g} V is outside 0 to {VDD:g} V")
        if not 0 <= arguments.vsb <= VDD:
            raise RequestError(f"V_SB {arguments.vsb:g} V is outside 0 to {VDD:g} V")
        lengths, note = check_request(arguments.device, arguments.corner, temperature, lengths, arguments.width)
        curves = characterize(arguments.device, arguments.corner, temperature, lengths,
                              arguments.width, arguments.vds, arguments.run_root, arguments.vsb)
        regions = [region_bounds(curve.vgs, curve.gm) for curve in curves]
    except CharacterizationError as error:
        print(f"char: {error}", file=sys.stderr)
        return 2
    print(format_table(arguments.device, arguments.corner, temperature, curves, regions,
                       arguments.width, arguments.vds, note, arguments.vsb))
    return 0


if __name__ == "__main__":
    sys.exit(main())

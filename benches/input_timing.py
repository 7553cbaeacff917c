#!/usr/bin/env python3
"""Setup and hold of the synchronous inputs, bisected on decks of each input path at one corner."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import hashlib
import json
import os
import pathlib
import queue
import re
import resource
import subprocess
import sys
import threading
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import edge_search  # noqa: E402
from simulate import ROOT, SimulationError, check_log, level, parse_wrdata  # noqa: E402

# INPUT_TIMING_MACRO times another copy of the macro netlist, such as that of an older commit
MACRO = ROOT / os.environ.get("INPUT_TIMING_MACRO", "netlist/rf16x16.spice")
WIRES = ROOT / "netlist/wire_loads.spice"
SEQUENCER_CELLS = ROOT / "build/rtl/rf_sequencer_cells.spice"
KIT = "sky130_fd_sc_hd__"

PERIOD_NS = 10.0
HALF_NS = PERIOD_NS / 2
EDGE_NS = 13.0
# the sequencer leaves reset asleep and needs two edges to wake, so an entry is timed at the third
ENTRY_EDGE_NS = 23.0
TAIL_NS = 0.3
RESOLUTION_NS = 0.015
MAX_RUNS = 14
WORKERS = 3

# launch times of the search ends, from the capture edge; the ends are not simulated,
# so a search that never leaves one of them is an error
SETUP_PASS_NS = -7.0
SETUP_FAIL_NS = 0.5
HOLD_PASS_NS = 2.5
HOLD_FAIL_NS = -5.0

PUSH_OUT = 1.10
WRONG_PULSE = 0.3

SUPPLIES = {"VDD", "VSS", "VSSP", "0"}
WORDS = 16
COLUMNS = 16
LOAD_COLUMNS = COLUMNS - 1
TEST_ROW = 5

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    port: str
    pin: str
    old: int
    new: int

    @property
    def family(self):
        return {"raddr": "read", "re": "read", "waddr": "write", "we": "write", "wdata": "write"}.get(self.port, "sleep")

    @property
    def edge_ns(self):
        return ENTRY_EDGE_NS if self.name == "sleep_entry" else EDGE_NS

    def bit(self):
        return int(self.pin[len(self.port):]) if self.port in ("raddr", "waddr", "wdata") else None


def all_cases(bits=range(4), data_bits=(0,)):
    for bit in bits:
        if not 0 <= bit < 4:
            raise SimulationError(f"no address bit {bit}")
    for bit in data_bits:
        if not 0 <= bit < COLUMNS:
            raise SimulationError(f"no data bit {bit}")
    cases = []
    buses = [("raddr", bit) for bit in bits] + [("waddr", bit) for bit in bits] + [("wdata", bit) for bit in data_bits]
    for port, bit in buses:
        cases.append(Case(f"{port}{bit}_rise", port, f"{port.upper()}{bit}", 0, 1))
        cases.append(Case(f"{port}{bit}_fall", port, f"{port.upper()}{bit}", 1, 0))
    for port, pin in (("we", "WE"), ("re", "RE")):
        cases.append(Case(f"{port}_rise", port, pin, 0, 1))
        cases.append(Case(f"{port}_fall", port, pin, 1, 0))
    cases.append(Case("sleep_entry", "sleep", "SLEEP", 0, 1))
    cases.append(Case("sleep_wake", "sleep", "SLEEP", 1, 0))
    return cases


# netlist of the input path

def macro_instances(path=MACRO):
    instances = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "rf16x16"
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            instances[words[0]] = words
    if not instances:
        raise SimulationError(f"no rf16x16 instances in {path}")
    return instances


def nets_and_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1]


def outputs(words):
    nets, cell = nets_and_cell(words)
    if cell.startswith(KIT):
        return {nets[-1]}
    if cell == "rf_wordline":
        return {nets[2]}
    if cell == "rf_replica":
        return {nets[2]}
    if cell == "rf_write_driver":
        return {nets[1], nets[2]}
    if cell == "rf_hold_delay":
        return {nets[1]}
    if cell == "rf_latch":
        return {nets[3]}
    if cell == "rf_column":
        return {nets[-5], nets[-4]}
    if cell == "rf_sequencer":
        return set(nets[3:10])
    return set()


# the periphery clock's gate at the CLK pin, in netlists that have one
PIN_CLOCK_GATE = ["xaon_clk_gate"]
CLOCK = [
    "xaon_clk", "xaon_gate", "xaon_gate_latch", "xaon_gate_latch_b", "xwire_clock", "xwire_latch_clock",
    "xaon_seq_enable", "xaon_seq_gate", "xaon_sleep",
]
SEQUENCER_BUFFERS = ["xaon_clamp", "xaon_main", "xaon_weak", "xaon_active", "xaon_ready", "xaon_ready_out"]
PERIPHERY = [
    "xfooter", "xwire_ground", "xclk_pch", "xclk_ren0", "xwire_ren0", "xclk_ren1", "xwire_ren1",
    "xsae_b", "xdly0", "xdly1", "xdly2", "xdly3", "xwen0", "xwire_wen0", "xwen1", "xwire_wen1",
    "xvref_cap", "xwire_control",
]
LATCH = re.compile(r"^x(we|re|wa|ra|wd)_latch\d*$")
SENSE_TIMING = re.compile(r"^xsae(_row|_wl|_replica|_tap\d+|\d+)$")
AWAKE = {"CLAMP_S": 0, "MAIN_ON_S": 1, "WEAK_ON_S": 1, "ACTIVE_S": 1, "READY_S": 1, "RDATA_EN_S": 1, "ASLEEP_S": 0}


def static_inputs(case):
    """Latch inputs of every pin that the case holds still, by the latch's D net."""
    values = {"WE_G": 0, "RE_G": 0}
    values.update({f"WADDR{bit}_H": 0 for bit in range(4)})
    values.update({f"RADDR{bit}_H": 0 for bit in range(4)})
    values.update({f"WDATA{bit}_H": 0 for bit in range(COLUMNS)})
    if case.port in ("re", "we", "wdata"):
        prefix = "RADDR" if case.port == "re" else "WADDR"
        values.update({f"{prefix}{bit}_H": (TEST_ROW >> bit) & 1 for bit in range(4)})
    if case.port == "raddr":
        values["RE_G"] = 1
    if case.port in ("waddr", "wdata"):
        values["WE_G"] = 1
    tested = {"re": "RE_G", "we": "WE_G"}.get(case.port, f"{case.pin}_H")
    values.pop(tested, None)
    return values


def timed_column(case):
    """The column whose cell and write driver are simulated, the data bit's own for WDATA."""
    return case.bit() if case.port == "wdata" else 0


def loaded_rows(case):
    if case.port in ("raddr", "waddr"):
        return sorted({0, 1 << case.bit()})
    return [TEST_ROW]


@dataclasses.dataclass
class Path:
    lines: list
    ports: list
    pulses: list
    states: list
    ics: dict
    nodesets: dict


def path_netlist(case, instances=None):
    instances = instances or macro_instances()
    pin = case.pin
    kept = [name for name in PIN_CLOCK_GATE if name in instances] + CLOCK + SEQUENCER_BUFFERS
    stubs = {}
    ports = ["CLK", pin, "VREF", "VDD", "VSS"]
    # the hold delay's stages, however many the netlist gives this pin
    delay = re.compile(("xaon_sleep" if pin == "SLEEP" else f"x{pin.lower()}") + r"_hold\d+$")
    kept += [name for name in instances if delay.match(name)]
    if case.port in ("re", "we"):
        kept.append(f"x{case.port}_gate")

    if case.family == "sleep":
        kept += ["xaon_rst", "xseq"]
        ports.insert(2, "RST_N")
    else:
        timed = timed_column(case)
        kept += PERIPHERY + [f"xcol{timed}", f"xdrv{timed}"]
        kept += [name for name in instances if LATCH.match(name) or SENSE_TIMING.match(name)]
        side = "r" if case.family == "read" else "w"
        other = "WWL" if side == "r" else "RWL"
        kept += [name for name in instances if name.startswith(f"x{side}_")]
        stubs.update(AWAKE)
        stubs["SLEEP_H"] = 0
        stubs.update(static_inputs(case))
        stubs.update({f"{other}{row}": 0 for row in range(WORDS)})

    kept = list(dict.fromkeys(kept))
    missing = [name for name in kept if name not in instances]
    if missing:
        raise SimulationError(f"instances missing from {MACRO.name}: {', '.join(missing)}")
    lines = [" ".join(instances[name]) for name in kept]

    # the other 15 columns as cells on the rows that the case can select
    ics, nodesets = {}, {}
    if case.family != "sleep":
        kind = "RWL" if case.family == "read" else "WWL"
        for row in loaded_rows(case):
            wordline = f"{kind}{row}"
            for column in range(LOAD_COLUMNS):
                name = f"xload{row}_{column}"
                if kind == "RWL":
                    lines.append(f"{name} VSS VDD VDD {wordline} VDD VDD VSS rf_bitcell")
                    ics[f"xdut.{name}.q"] = 0
                else:
                    lines.append(f"{name} {wordline} VDD VSS VSS VDD VDD VSS rf_bitcell")
                    ics[f"xdut.{name}.q"] = 1
            lines.append(f"xload_wire{row} {wordline} VSS rf_wire_columns")
        written = case.new if case.port == "wdata" else 0
        for row in range(WORDS):
            stored = 1 - written if (case.port == "wdata" and row == TEST_ROW) else 0
            ics[f"xdut.xcol{timed}.xcell{row}_q"] = stored
            ics[f"xdut.xcol{timed}.xcell{row}_qb"] = 1 - stored
        nodesets[f"xdut.xcol{timed}.xsense_q"] = 0
        nodesets[f"xdut.xcol{timed}.xsense_q_b"] = 1

    used, driven = set(), set()
    for name in kept:
        nets, _ = nets_and_cell(instances[name])
        used.update(nets)
        driven.update(outputs(instances[name]))
    floating = sorted(used - driven - set(stubs) - set(ports) - SUPPLIES)
    if floating:
        raise SimulationError(f"{case.name}: undriven nets in the path deck: {', '.join(floating[:8])}")
    for net, level in sorted(stubs.items()):
        if net in used and net not in driven:
            lines.append(f"vstub_{net.lower()} {net} VSS {{{level}*vdd}}")

    states = []
    if case.family == "read":
        pulses = [f"xdut.rwl{row}" for row in range(WORDS)] + ["xdut.sae"]
    elif case.family == "write":
        pulses = [f"xdut.wwl{row}" for row in range(WORDS)]
    else:
        pulses = ["xdut.seq_clk"]
    if case.port == "raddr":
        states = [f"xdut.ra_q{case.bit()}"]
    elif case.port == "waddr":
        states = [f"xdut.wa_q{case.bit()}"]
    elif case.port in ("re", "we"):
        states = [f"xdut.{case.port}_q"]
    elif case.port == "wdata":
        states = [f"xdut.wd_q{timed}", f"xdut.xcol{timed}.xcell{TEST_ROW}_q"]
    else:
        states = ["xdut.xseq.awake", "xdut.asleep_s", "xdut.weak_on_s", "xdut.main_on_s", "xdut.xseq.clamp_rise"]
        states += [f"xdut.xseq.state_{index}" for index in range(5)]
    return Path(lines, ports, pulses, states, ics, nodesets)


# deck and run

def clock_pwl(edges, stop_ns):
    points = [(0.0, 0)]
    for rise in edges:
        points += [(rise, 0), (rise + 0.1, 1), (rise + HALF_NS, 1), (rise + HALF_NS + 0.1, 0)]
    points.append((stop_ns, points[-1][1]))
    return " ".join(f"{at:.4f}n {{{level}*vdd}}" for at, level in points)


def launch_pwl(launch_ns, stop_ns):
    """A first edge sets the flip-flop to the old value; the second, if any, launches the new one."""
    points = [(0.0, 0), (0.2, 0), (0.3, 1), (1.2, 1), (1.3, 0)]
    if launch_ns is not None and launch_ns < stop_ns - 0.2:
        points += [(launch_ns, 0), (launch_ns + 0.1, 1)]
    points.append((stop_ns, points[-1][1]))
    return " ".join(f"{at:.4f}n {{{level}*vdd}}" for at, level in points)


def stop_ns(case):
    return case.edge_ns + HALF_NS + TAIL_NS


def deck_text(case, path, launch_ns, header, netlist, waves):
    stop = stop_ns(case)
    edges = [edge for edge in (case.edge_ns - 2 * PERIOD_NS, case.edge_ns - PERIOD_NS, case.edge_ns) if edge > 1.5]
    pin = case.pin.lower()
    lines = [
        f"rf16x16 input timing, {case.name}, launch at {'none' if launch_ns is None else f'{launch_ns:.4f} ns'}",
        f".include {header}",
        f".include {netlist}",
        f".include {WIRES}",
    ]
    if case.family == "sleep":
        lines.append(f".include {SEQUENCER_CELLS}")
    lines += [
        "",
        f".subckt rf16x16_path {' '.join(path.ports)}",
        *path.lines,
        ".ends rf16x16_path",
        "",
        "vdd vdd 0 {vdd}",
        "vmacro vdd_macro 0 {vdd}",
        "",
        "* bench clock and the launch clock of the input's flip-flop, each through a kit driver",
        f"vclk clk_src 0 pwl({clock_pwl(edges, stop)})",
        "xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16",
        f"vlaunch launch_src 0 pwl({launch_pwl(launch_ns, stop)})",
        "xlaunch_drv launch_src 0 0 vdd vdd launch sky130_fd_sc_hd__clkbuf_16",
        f"vdata data_src 0 pwl(0 {{{case.old}*vdd}} 0.7n {{{case.old}*vdd}} 0.8n {{{case.new}*vdd}})",
        f"xff launch data_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__dfxtp_1",
        "",
        "vref vref_src 0 {0.8*vdd}",
        "rvref vref_src vref 1k",
    ]
    if case.family == "sleep":
        lines += [
            "vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})",
            "xdrv_rst_n rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
            f"xdut clk {pin} rst_n vref vdd_macro 0 rf16x16_path",
        ]
    else:
        lines.append(f"xdut clk {pin} vref vdd_macro 0 rf16x16_path")
    lines.append("")
    for node, level in sorted(path.ics.items()):
        lines.append(f".ic v({node})={{{level}*vdd}}")
    nodesets = dict(path.nodesets)
    nodesets[pin] = case.old
    for node, level in sorted(nodesets.items()):
        lines.append(f".nodeset v({node})={{{level}*vdd}}")
    probes = probe_names(case, path)
    lines += [
        "",
        ".options klu method=gear",
        f".tran 10p {stop:.4f}n 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in probes),
        "run",
        f"wrdata {waves} " + " ".join(f"v({name})" for name in probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def probe_names(case, path):
    return ["clk", case.pin.lower()] + [name.lower() for name in path.pulses + path.states]


@dataclasses.dataclass
class Waves:
    times: list
    values: dict

    @classmethod
    def parse(cls, text, names):
        columns = parse_wrdata(text, names)
        return cls([at * 1e9 for at in columns[0]], dict(zip(names, columns[1:])))

    def crossing(self, name, level, start, end, rising=None):
        values = self.values[name]
        for index in range(1, len(self.times)):
            before, after = self.times[index - 1], self.times[index]
            if after < start or before > end:
                continue
            low, high = values[index - 1], values[index]
            if (low - level) * (high - level) > 0 or low == high:
                continue
            if rising is not None and (high > low) != rising:
                continue
            at = before + (after - before) * (level - low) / (high - low)
            if start <= at <= end:
                return at
        return None

    def at(self, name, when):
        values = self.values[name]
        for index in range(1, len(self.times)):
            if self.times[index] >= when:
                before, after = self.times[index - 1], self.times[index]
                span = after - before
                share = 0.0 if span <= 0 else (when - before) / span
                return values[index - 1] + (values[index] - values[index - 1]) * share
        raise SimulationError(f"the run ended before {when:.3f} ns")

    def extreme(self, name, start, end, highest=True):
        inside = [value for at, value in zip(self.times, self.values[name]) if start <= at <= end]
        inside += [self.at(name, start), self.at(name, end)]
        return max(inside) if highest else min(inside)


@dataclasses.dataclass
class Run:
    case: str
    launch_ns: float | None
    clock_ns: float
    fall_ns: float
    pin_ns: float | None
    waves: Waves

    @property
    def offset_ns(self):
        return None if self.pin_ns is None else self.pin_ns - self.clock_ns


def read_run(case, launch_ns, waves_text, vdd):
    names = probe_names(case, path_probes(case))
    waves = Waves.parse(waves_text, names)
    if waves.times[-1] < stop_ns(case) - 0.05:
        raise SimulationError(f"{case.name}: the run stopped at {waves.times[-1]:.3f} ns")
    half = vdd / 2
    clock = waves.crossing("clk", half, case.edge_ns - 1.0, case.edge_ns + 2.0, rising=True)
    if clock is None:
        raise SimulationError(f"{case.name}: CLK never rose near {case.edge_ns} ns")
    fall = waves.crossing("clk", half, clock + 1.0, clock + PERIOD_NS, rising=False)
    if fall is None:
        raise SimulationError(f"{case.name}: CLK never fell after {clock:.3f} ns")
    pin = waves.crossing(case.pin.lower(), half, 1.5, stop_ns(case), rising=case.new > case.old)
    if launch_ns is not None and launch_ns < stop_ns(case) - 1.0 and pin is None:
        raise SimulationError(f"{case.name}: {case.pin} never switched after the launch at {launch_ns:.3f} ns")
    return Run(case.name, launch_ns, clock, fall, pin, waves)


_PROBES = {}


def path_probes(case):
    if case not in _PROBES:
        _PROBES[case] = path_netlist(case)
    return _PROBES[case]


# criteria

@dataclasses.dataclass
class Expected:
    pulses: dict
    states: dict


def expectation(run, path, vdd):
    """What a run with the input stable all cycle does in the high phase of the capture edge."""
    start, end = run.clock_ns, run.fall_ns
    pulses = {}
    for name in path.pulses:
        node = name.lower()
        peak = run.waves.extreme(node, start, end)
        if peak > 0.7 * vdd:
            pulses[node] = run.waves.crossing(node, vdd / 2, start, end, rising=True) - start
        elif peak < WRONG_PULSE * vdd:
            pulses[node] = None
        else:
            raise SimulationError(f"{run.case}: reference pulse on {node} peaks at {peak:.3f} V")
    states = {}
    for name in path.states:
        node = name.lower()
        final = level(run.waves.at(node, end - 0.1), vdd)
        first = level(run.waves.at(node, start), vdd)
        if final is None:
            raise SimulationError(f"{run.case}: {node} holds no level at the end of the high phase")
        delay = None
        if first != final:
            crossing = run.waves.crossing(node, vdd / 2, start, end, rising=final == 1)
            delay = None if crossing is None else crossing - start
        states[node] = (final, delay)
    return Expected(pulses, states)


def judge(run, expected, vdd, hold):
    """Failures of a run against the expected cycle, empty when the run passes."""
    start, end = run.clock_ns, run.fall_ns
    failures = []
    for node, delay in expected.pulses.items():
        if delay is None:
            peak = run.waves.extreme(node, start, end)
            if peak >= WRONG_PULSE * vdd:
                failures.append(f"{node} pulses to {peak:.3f} V")
            continue
        crossing = run.waves.crossing(node, vdd / 2, start, end, rising=True)
        if crossing is None:
            failures.append(f"{node} never rises")
        elif crossing - start > PUSH_OUT * delay:
            failures.append(f"{node} {crossing - start:.3f} ns against {delay:.3f} ns")
    for node, (final, delay) in expected.states.items():
        if level(run.waves.at(node, end - 0.1), vdd) != final:
            failures.append(f"{node} ends away from {final}")
            continue
        if delay is not None:
            crossing = run.waves.crossing(node, vdd / 2, start, end, rising=final == 1)
            if crossing is None or crossing - start > PUSH_OUT * delay:
                failures.append(f"{node} late against {delay:.3f} ns")
        elif hold:
            rail = final * vdd
            worst = run.waves.extreme(node, start, end - 0.1, highest=final == 0)
            if abs(worst - rail) >= WRONG_PULSE * vdd:
                failures.append(f"{node} moves to {worst:.3f} V")
    return failures


# runs

@dataclasses.dataclass
class Bench:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    folders: queue.Queue = None
    count: int = 0
    lock: threading.Lock = dataclasses.field(default_factory=threading.Lock)

    def simulate(self, case, launch_ns, folder):
        path = path_probes(case)
        with self.lock:
            self.count += 1
        tag = "old" if launch_ns is None else f"{launch_ns:.4f}".replace(".", "p").replace("-", "m")
        stem = f"{case.name}_{tag}"
        waves = folder / f"{stem}.txt"
        deck = folder / f"{stem}.sp"
        log = folder / f"{stem}.log"
        deck.write_text(deck_text(case, path, launch_ns, self.header, self.netlist, waves.name))
        if waves.exists():
            waves.unlink()
        with open(log, "w") as output:
            completed = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=False
            )
        text = log.read_text(errors="replace")
        if completed.returncode != 0:
            raise SimulationError(f"ngspice exited with {completed.returncode}, see {log}")
        check_log(text)
        if not waves.is_file():
            raise SimulationError(f"no waveform file, see {log}")
        return read_run(case, launch_ns, waves.read_text(), self.vdd)


@dataclasses.dataclass
class Result:
    case: Case
    setup_ns: float
    hold_ns: float
    setup_bracket: tuple
    hold_bracket: tuple
    runs: int
    notes: list


def measure(bench, case):
    folder = bench.folders.get()
    try:
        return measure_in(bench, case, folder)
    finally:
        bench.folders.put(folder)


def measure_in(bench, case, folder):
    path = path_probes(case)
    vdd = bench.vdd
    edge = case.edge_ns
    reference_new = bench.simulate(case, edge - PERIOD_NS, folder)
    reference_old = bench.simulate(case, None, folder)
    expect_new = expectation(reference_new, path, vdd)
    expect_old = expectation(reference_old, path, vdd)
    if not judge(reference_old, expect_new, vdd, hold=False) or not judge(reference_new, expect_old, vdd, hold=True):
        raise SimulationError(f"{case.name}: the old and the new value give the same cycle, so nothing can be timed")

    def setup_trial(launch):
        run = bench.simulate(case, launch, folder)
        return not judge(run, expect_new, vdd, hold=False), run

    def hold_trial(launch):
        run = bench.simulate(case, launch, folder)
        return not judge(run, expect_old, vdd, hold=True), run

    setup = edge_search.bisect(setup_trial, edge + SETUP_PASS_NS, edge + SETUP_FAIL_NS, RESOLUTION_NS, MAX_RUNS)
    hold = edge_search.bisect(hold_trial, edge + HOLD_PASS_NS, edge + HOLD_FAIL_NS, RESOLUTION_NS, MAX_RUNS)
    for edge_found in (setup, hold):
        if edge_found.record.offset_ns is None:
            raise SimulationError(f"{case.name}: no pin edge in the run at the passing end")
    notes = [f"reference delays {describe(expect_new)}"]
    return Result(
        case,
        setup_ns=-setup.record.offset_ns,
        hold_ns=hold.record.offset_ns,
        setup_bracket=(setup.good, setup.bad),
        hold_bracket=(hold.good, hold.bad),
        runs=2 + setup.runs + hold.runs,
        notes=notes,
    )


def describe(expected):
    parts = [f"{node} {delay:.3f}" for node, delay in expected.pulses.items() if delay is not None]
    parts += [f"{node} {delay:.3f}" for node, (_, delay) in expected.states.items() if delay is not None]
    return ", ".join(parts) or "none"


def environment():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff environment incomplete: {error}") from error
    for needed in (header, netlist, MACRO, WIRES, SEQUENCER_CELLS):
        if not needed.is_file():
            raise SimulationError(f"missing {needed}" + (", run make all" if needed == SEQUENCER_CELLS else ""))
    return header.resolve(), netlist.resolve(), folder.resolve(), vdd


def bit_list(text):
    try:
        return [int(bit) for bit in text.split(",")]
    except ValueError as error:
        raise SimulationError(f"bits must be numbers with commas between them, not {text!r}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", default="0,1,2,3", help="address bits to time")
    parser.add_argument("--data-bits", default="0", help="WDATA bits to time")
    parser.add_argument("--ports", default="", help="comma-separated ports, all by default")
    parser.add_argument("--cases", default="", help="comma-separated case names, all by default")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()

    header, netlist, folder, vdd = environment()
    cases = all_cases(bit_list(args.bits), bit_list(args.data_bits))
    if args.ports:
        ports = args.ports.split(",")
        unknown = set(ports) - {case.port for case in cases}
        if unknown:
            raise SimulationError(f"unknown ports: {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.port in ports]
    if args.cases:
        wanted = set(args.cases.split(","))
        unknown = wanted - {case.name for case in cases}
        if unknown:
            raise SimulationError(f"unknown cases: {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.name in wanted]
    workers = max(1, min(args.workers, WORKERS))

    # one run folder for each worker, each with its own .spiceinit
    folders = queue.Queue()
    for index in range(workers):
        worker = folder / f"worker{index}"
        worker.mkdir(parents=True, exist_ok=True)
        (worker / ".spiceinit").write_text(SPICEINIT)
        folders.put(worker)
    bench = Bench(header, netlist, folder, vdd, folders)
    for case in cases:
        path_probes(case)

    began = time.time()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(measure, bench, case): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            results[case.name] = future.result()
            result = results[case.name]
            print(f"{case.name}_setup_ns = {result.setup_ns:.3f}", flush=True)
            print(f"{case.name}_hold_ns = {result.hold_ns:.3f}", flush=True)

    ordered = [results[case.name] for case in cases]
    for port in dict.fromkeys(result.case.port for result in ordered):
        mine = [result for result in ordered if result.case.port == port]
        print(f"{port}_setup_ns = {max(result.setup_ns for result in mine):.3f}")
        print(f"{port}_hold_ns = {max(result.hold_ns for result in mine):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    wall_min = (time.time() - began) / 60
    print(f"ngspice_runs = {bench.count}")
    print(f"cpu_min = {cpu_min:.1f}")
    print(f"wall_min = {wall_min:.1f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "date": datetime.date.today().isoformat(),
        "command": " ".join(sys.argv),
        "macro_sha1": hashlib.sha1(MACRO.read_bytes()).hexdigest(),
        "runs": bench.count,
        "cpu_min": round(cpu_min, 1),
        "wall_min": round(wall_min, 1),
        "cases": {
            result.case.name: {
                "setup_ns": round(result.setup_ns, 4),
                "hold_ns": round(result.hold_ns, 4),
                "setup_launch_bracket_ns": result.setup_bracket,
                "hold_launch_bracket_ns": result.hold_bracket,
                "runs": result.runs,
                "notes": result.notes,
            }
            for result in ordered
        },
    }
    (folder / "input_timing.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, edge_search.SearchError) as error:
        print(f"input_timing: {error}", file=sys.stderr)
        sys.exit(1)

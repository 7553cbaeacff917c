"""Runs the whole macro in ngspice for the command benches and reads back what it did."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess

from stimulus import BITS, HELD_FLOPS, PERIOD_NS, WORDS, edge_ns, sleep_holds, vector_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
# rf_column comes from $SIGNOFF_NETLIST, extracted from its layout
NETLISTS = ["netlist/wire_loads.spice", "netlist/rf_sequencer.spice", "netlist/rf16x16.spice"]
FIXTURE = "benches/rf_fixture.spice"
SEQUENCER_IMAGE = "build/rtl/rf_sleep_sequencer_cosim.so"
SAMPLE_BEFORE_EDGE_NS = 0.3
RDATA_NETS = [f"rdata{bit}" for bit in range(BITS)]

# storage loops that the sleep point starts from, the cells and the SR latches on VSS_P
CELL_SIDES = ["q", "qb"]
SENSE_NODES = ["q", "q_b"]

# device bypass only after the operating point, which it can leave unsettled
BYPASS_AFTER_OP = ["stop when time > 1p", "run", "delete all", "option bypass=1", "resume"]

PLANNED_STOP = re.compile(r"condition met: stop +when time > 1e-12\s*\ndoAnalyses: [^\n]*\n\s*run simulation interrupted")

FAILURES = [
    "Transient op started",
    "Dynamic gmin stepping failed",
    "source stepping failed",
    "Timestep too small",
    "simulation(s) aborted",
    "doAnalyses:",
    "error:",
]

# a sleep point's first solve, whose floating VSS_P domain can need ngspice's true gmin or
# source stepping; its node voltages only seed the deck, whose own operating point must then
# converge from them with the full list above
SEED_FAILURES = [failure for failure in FAILURES if failure != "Dynamic gmin stepping failed"]
SOLUTION_HEADER = re.compile(r"Initial Transient Solution\s*\n-+\s*\n\s*\nNode\s+Voltage\s*\n-+\s+-+\s*\n")


class SimulationError(RuntimeError):
    pass


def column_net(column, instance, net):
    """A net inside a column: the extracted column is flat and joins its names with '_'."""
    return f"xdut.xcol{column}.{instance}_{net}"


def cell_node(column, word, side):
    return column_net(column, f"xcell{word}", side)


def cell_nodes():
    return [cell_node(column, word, side) for column in range(BITS) for word in range(WORDS) for side in CELL_SIDES]


def storage_nodes():
    return cell_nodes() + [column_net(column, "xsense", name) for column in range(BITS) for name in SENSE_NODES]


@dataclasses.dataclass
class Environment:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float

    @classmethod
    def from_signoff(cls):
        try:
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff environment incomplete: {error}") from error
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        folder.mkdir(parents=True, exist_ok=True)
        return cls(header, netlist, folder, vdd)


@dataclasses.dataclass
class Storage:
    voltages: dict

    def bit(self, column, word, vdd):
        """Stored bit of one cell from Q and QB, or None where the pair does not hold a level."""
        q = self.voltages[cell_node(column, word, "q")]
        qb = self.voltages[cell_node(column, word, "qb")]
        if q > 0.7 * vdd and qb < 0.3 * vdd:
            return 1
        if q < 0.3 * vdd and qb > 0.7 * vdd:
            return 0
        return None

    def sleep_holds(self):
        """Holds of the sleep point after this entry: the cells at their stored voltages, so
        that a bit lost on entry stays lost, and each SR latch on its higher side."""
        cells = {node: f"{self.voltages[node]:.5f}" for node in cell_nodes()}
        latch_sides = []
        for column in range(BITS):
            q, q_b = (self.voltages[column_net(column, "xsense", side)] for side in SENSE_NODES)
            latch_sides.append("q" if q >= q_b else "q_b")
        return sleep_holds(cells, latch_sides, HELD_FLOPS + ["sleep"])


def count_storage_lost(storage, pattern, vdd):
    lost = 0
    for word in range(WORDS):
        for column in range(BITS):
            if storage.bit(column, word, vdd) != (pattern[word] >> column) & 1:
                lost += 1
    return lost


def level(voltage, vdd):
    """Logic level of a full-swing output, None in between."""
    if voltage > 0.7 * vdd:
        return 1
    if voltage < 0.3 * vdd:
        return 0
    return None


def count_word_lost(voltages, expected, vdd):
    return sum(1 for bit in range(BITS) if level(voltages[bit], vdd) != (expected >> bit) & 1)


def parse_wrdata(text, names, vectors=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A plain name is a node voltage; a name with parentheses, or one of `vectors`, is taken
    as it is.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("empty waveform file")
    heading = [name.lower() for name in lines[0]]
    wanted = ["time"] + [(name if "(" in name or name in vectors else f"v({name})").lower() for name in names]
    if heading != wanted:
        raise SimulationError(f"waveform columns {heading[:4]}... are not {wanted[:4]}...")
    columns = [[] for _ in wanted]
    for row in lines[1:]:
        if len(row) != len(wanted):
            raise SimulationError(f"garbled waveform row: {' '.join(row)[:80]}")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise SimulationError(f"garbled waveform row: {' '.join(row)[:80]}") from error
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SimulationError("waveform file holds fewer than two points")
    return columns


def sample(times, values, at):
    """Linear interpolation, None past the end of the run."""
    if at > times[-1] or at < times[0]:
        return None
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def parse_measures(text, names):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing[:5])}")
    return found


def check_log(text, failures=FAILURES):
    # ngspice reports the stop before bypass with the operating point's last Newton message,
    # which gmin stepping then overcame, so that one report is taken out first
    text = PLANNED_STOP.sub("", text)
    for failure in failures:
        if failure.lower() in text.lower():
            line = next(line for line in text.splitlines() if failure.lower() in line.lower())
            raise SimulationError(f"ngspice: {line.strip()}")


def clock_pwl(last_edge, stop_ns, high_ns=PERIOD_NS / 2):
    """Bench clock with 100 ps edges, high for high_ns between the middles of its edges; it
    stays low after the high phase of last_edge."""
    points = [(0.0, 0.0)]
    edge = -1
    while edge <= last_edge and edge_ns(edge) < stop_ns:
        rise = edge_ns(edge)
        fall = rise + high_ns
        points += [(rise, 0.0), (rise + 0.1, 1.0), (fall, 1.0), (fall + 0.1, 0.0)]
        edge += 1
    return " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points)


def operating_point(text):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    match = SOLUTION_HEADER.search(text)
    if not match:
        raise SimulationError("the log has no initial transient solution")
    nodes = []
    for line in text[match.end():].splitlines():
        if not line.strip():
            break
        words = line.split()
        if len(words) != 2:
            raise SimulationError(f"garbled line in the initial transient solution: {line!r}")
        try:
            voltage = float(words[1])
        except ValueError:
            raise SimulationError(f"garbled line in the initial transient solution: {line!r}") from None
        if "#" not in words[0]:
            nodes.append((words[0], voltage))
    if not nodes:
        raise SimulationError("the initial transient solution is empty")
    return nodes


def run_ngspice(deck, log, failures=FAILURES):
    """One ngspice run on one thread in the deck's folder; its log, checked for failures."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    with open(log, "w") as output:
        completed = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=False
        )
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with {completed.returncode}, see {log}")
    check_log(text, failures)
    return text


@dataclasses.dataclass
class Result:
    expected: list
    bits_lost: int
    hold_lost: int
    storage: Storage | None
    sleep_vssp: float | None


@dataclasses.dataclass
class MacroRun:
    env: Environment
    name: str
    program: list
    stop_ns: float
    clock_stop_edge: int | None = None
    holds: list | None = None
    save_storage: bool = False
    sleep_point: bool = False
    step_ps: float = 250.0
    options: str = ""
    probes: tuple = ()
    high_ns: float = PERIOD_NS / 2

    def probe_file(self):
        return self.env.folder / f"{self.name}_probes.txt"

    def deck(self, vectors, waves, seed=False, nodesets=()):
        last_edge = self.clock_stop_edge if self.clock_stop_edge is not None else len(self.program) + 1
        lines = [
            f"* rf16x16 macro bench, phase {self.name}",
            f".include {self.env.header}",
            f".include {self.env.netlist}",
        ]
        lines += [f".include {ROOT / path}" for path in NETLISTS + [FIXTURE]]
        lines += [
            f'.model rf_stimulus d_source(input_file="{vectors}")',
            f'.model rf_sleep_sequencer_cosim d_cosim simulation="{ROOT / SEQUENCER_IMAGE}" delay=10p',
            f"vclk clk_src 0 pwl({clock_pwl(last_edge, self.stop_ns, self.high_ns)})",
            ".options klu " + (self.options or "method=gear xtrtol=7"),
        ]
        if self.holds:
            lines += self.holds
        lines += nodesets
        if seed:
            return "\n".join(lines + [f".tran {self.step_ps}p {self.stop_ns:.4f}n", ".control", *BYPASS_AFTER_OP[:2], ".endc", ".end", ""])
        saved = [f"v({name})" for name in RDATA_NETS] + ["v(xdut.vssp)"] + [f"v({name})" for name in self.probes]
        measures = []
        if self.sleep_point:
            measures.append("meas tran sleep_vssp find v(xdut.vssp) at=0")
        if self.save_storage:
            for index, node in enumerate(storage_nodes()):
                saved.append(f"v({node})")
                measures.append(f"meas tran storage{index} find v({node}) at={self.stop_ns - 0.01:.4f}n")
        lines += [
            f".tran {self.step_ps}p {self.stop_ns:.4f}n",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saved),
            *BYPASS_AFTER_OP,
            f"wrdata {waves} " + " ".join(f"v({name})" for name in RDATA_NETS),
        ]
        if self.probes:
            lines.append(f"wrdata {self.probe_file()} " + " ".join(f"v({name})" for name in self.probes))
        lines += measures
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self):
        folder = self.env.folder
        vectors = folder / f"{self.name}.vec"
        waves = folder / f"{self.name}_rdata.txt"
        deck = folder / f"{self.name}.sp"
        log = folder / f"{self.name}.log"
        vectors.write_text(vector_text(self.program))
        deck.write_text(self.deck(vectors, waves, nodesets=self.seed(vectors) if self.sleep_point else ()))
        if waves.exists():
            waves.unlink()
        if self.probe_file().exists():
            self.probe_file().unlink()
        text = run_ngspice(deck, log)
        if not waves.is_file():
            raise SimulationError(f"no waveform file, see {log}")
        if self.probes and not self.probe_file().is_file():
            raise SimulationError(f"no probe file, see {log}")
        return self.evaluate(waves.read_text(), text)

    def seed(self, vectors):
        """Nodesets at a first solve of the sleep point, so that the deck's operating point
        converges from them rather than by stepping from zero."""
        deck = self.env.folder / f"{self.name}_seed.sp"
        log = self.env.folder / f"{self.name}_seed.log"
        deck.write_text(self.deck(vectors, None, seed=True))
        text = run_ngspice(deck, log, SEED_FAILURES)
        return [f".nodeset v({node})={voltage:.9g}" for node, voltage in operating_point(text)]

    def evaluate(self, waves_text, log_text):
        vdd = self.env.vdd
        columns = parse_wrdata(waves_text, RDATA_NETS)
        times = [time * 1e9 for time in columns[0]]
        if times[-1] < self.stop_ns - 0.1:
            raise SimulationError(f"the run stopped at {times[-1]:.2f} ns of {self.stop_ns:.2f} ns")

        def word_at(edge):
            at = edge_ns(edge + 1) - SAMPLE_BEFORE_EDGE_NS
            voltages = [sample(times, column, at) for column in columns[1:]]
            return None if any(value is None for value in voltages) else voltages

        expected = [(index, cycle.expect) for index, cycle in enumerate(self.program) if cycle.expect is not None]
        bits_lost = 0
        for edge, word in expected:
            voltages = word_at(edge)
            bits_lost += BITS if voltages is None else count_word_lost(voltages, word, vdd)
        hold_lost = 0
        for index, cycle in enumerate(self.program):
            if cycle.hold is not None:
                voltages = word_at(index)
                hold_lost += BITS if voltages is None else count_word_lost(voltages, cycle.hold, vdd)

        storage = None
        sleep_vssp = None
        names = []
        if self.save_storage:
            names += [f"storage{index}" for index in range(len(storage_nodes()))]
        if self.sleep_point:
            names.append("sleep_vssp")
        if names:
            found = parse_measures(log_text, names)
            if self.save_storage:
                storage = Storage({node: found[f"storage{index}"] for index, node in enumerate(storage_nodes())})
            if self.sleep_point:
                sleep_vssp = found["sleep_vssp"]
                if not math.isfinite(sleep_vssp):
                    raise SimulationError("VSS_P at the sleep point is not a number")
        return Result(expected, bits_lost, hold_lost, storage, sleep_vssp)

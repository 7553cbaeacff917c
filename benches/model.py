#!/usr/bin/env python3
"""Timed model bench: the read access terms from block simulations, the model in Icarus with
those values, and the whole macro's read access on transistors, at one corner."""

import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import post  # noqa: E402
import simulate  # noqa: E402
from simulate import SimulationError  # noqa: E402
from stimulus import BITS, CHECKERBOARD, WORDS, column_loads_text, measured_reads, read_program  # noqa: E402

ROOT = simulate.ROOT
MODEL_SOURCES = ["benches/tb_model_access.sv", "model/rf16x16_model.sv", "rtl/rf_sleep_sequencer.sv"]

# the read-0 swing at which the latch sees the same difference from VREF (0.8 VDD) as a read-1
SWING_SHARE = 0.4
SENSED_WORD = 5
SENSED_COLUMNS = (0, 1)
LOAD_COLUMNS = BITS - len(SENSED_COLUMNS)
RBL_TEST_UA = 20.0

FIGURE = re.compile(r"^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


@dataclasses.dataclass
class Terms:
    clock_wordline_ns: float
    sense_enable_ns: float
    c_rbl_ff: float
    i_read_ua: float
    swing_v: float
    latch_ns: float
    output_ns: float

    @property
    def bitline_ns(self):
        return self.c_rbl_ff * self.swing_v / self.i_read_ua

    def check(self):
        for name, value in dataclasses.asdict(self).items():
            if not value > 0:
                raise SimulationError(f"term {name} is {value}, not a positive figure")


def column_line(instance, rwl, rbl, dout, controls="pch_b sae vref"):
    """An extracted column, write side idle."""
    wwl = " ".join("0" for _ in range(WORDS))
    return f"{instance} {wwl} {' '.join(rwl)} wbl wblb {controls} {rbl} {dout} vdd vssp 0 rf_column"


def cell_ic(instance, pattern_bits):
    lines = []
    for word, bit in enumerate(pattern_bits):
        q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({instance}.xcell{word}_q)={q} v({instance}.xcell{word}_qb)={qb}")
    return lines


def supplies(env):
    return [
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {ROOT / 'netlist/wire_loads.spice'}",
        "vdd vdd 0 {vdd}",
        "vwbl wbl 0 0",
        "vwblb wblb 0 {vdd}",
    ]


def control_deck(env):
    """Clock to the read wordline and SAE with all 16 columns as loads, and the latch and
    output of two columns whose RBL the bench holds at a read-1 and a read-0 level."""
    address = ["{vdd}" if (SENSED_WORD >> bit) & 1 else "0" for bit in range(4)]
    rwl = [f"rwl{word}" for word in range(WORDS)]
    lines = ["* rf16x16 model block: clock, wordline, SAE, sense latch and output", *supplies(env)]
    lines += [
        f".include {ROOT / 'netlist/rf_read_path.spice'}",
        "",
        "* one rise from the precharged state",
        "vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16",
        "",
        "* awake, a read of one word latched",
        "vstatic awake 0 {vdd}",
        "vaddress0 ra0 0 " + address[0],
        "vaddress1 ra1 0 " + address[1],
        "vaddress2 ra2 0 " + address[2],
        "vaddress3 ra3 0 " + address[3],
        f"xpath clk awake awake 0 awake ra0 ra1 ra2 ra3 pch_b sae vref {' '.join(rwl)} vdd vssp 0 rf_read_path",
        "xfooter awake awake vssp 0 rf_footer",
        "xwire_ground vssp 0 rf_wire_ground",
        "vref vref_src 0 {0.8*vdd}",
        "rvref vref_src vref 1k",
        "xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        "",
        "* the sensed columns, a read-1 and a read-0, each SR latch holding the other value",
        "vrbl_one rbl0 0 {vdd}",
        f"vrbl_zero rbl1 0 {{{1 - SWING_SHARE}*vdd}}",
        ".ic v(xcol0.xsense_q)=0 v(xcol0.xsense_q_b)={vdd}",
        ".ic v(xcol1.xsense_q)={vdd} v(xcol1.xsense_q_b)=0",
    ]
    for column in SENSED_COLUMNS:
        lines.append(column_line(f"xcol{column}", rwl, f"rbl{column}", f"dout{column}"))
    lines += [
        "",
        "* the other 14 columns as loads on the read row and the control nets, their devices",
        "* from the schematic and their wiring summed from the extracted column",
        f".include {env.folder / 'rf_column_loads.spice'}",
        f"xloads 0 rwl{SENSED_WORD} 0 0 pch_b sae vref vdd vssp 0 rf_column_loads",
        *wiring_loads(env.netlist.read_text(), LOAD_COLUMNS),
        "",
        "* output isolation into the bench load",
    ]
    for column in (0, 1):
        lines.append(f"xiso{column} dout{column} awake 0 0 vdd vdd rdata{column} sky130_fd_sc_hd__and2_1")
        lines.append(f"xload{column} rdata{column} 0 0 vdd vdd load{column} sky130_fd_sc_hd__inv_2")
    for column in SENSED_COLUMNS:
        lines += cell_ic(f"xcol{column}", [(CHECKERBOARD[word] >> column) & 1 for word in range(WORDS)])
    lines += [
        "",
        ".options klu method=gear",
        ".tran 10p 6n",
        ".control",
        f"save v(clk) v(rwl{SENSED_WORD}) v(sae) v(dout0) v(dout1) v(rdata0) v(rdata1)",
        "run",
        "let half = @vdd[dc] / 2",
        "meas tran clock_at when v(clk)=$&half rise=1",
        f"meas tran wordline_at when v(rwl{SENSED_WORD})=$&half rise=1",
        "meas tran enable_at when v(sae)=$&half rise=1",
        "meas tran one_at when v(dout0)=$&half rise=1",
        "meas tran zero_at when v(dout1)=$&half fall=1",
        "meas tran rdata_one_at when v(rdata0)=$&half rise=1",
        "meas tran rdata_zero_at when v(rdata1)=$&half fall=1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bitline_deck(env):
    """I_read of one cell at mid-swing with RBL held, and C_RBL from a test current into an
    idle column, both on the extracted column with the precharge off."""
    idle = ["0"] * WORDS
    lines = ["* rf16x16 model block: read current and bitline capacitance", *supplies(env)]
    lines += [
        "vpch pch_b 0 {vdd}",
        "vsae sae 0 0",
        "vref vref 0 {0.8*vdd}",
        "vvssp vssp 0 0",
        "",
        "* read current, the selected cell stores 0",
        f"vrbl rbl_read 0 {{{1 - SWING_SHARE / 2}*vdd}}",
        "vrwl rwl_on 0 {vdd}",
        column_line("xread", ["rwl_on" if word == SENSED_WORD else "0" for word in range(WORDS)], "rbl_read", "dout_read", "pch_b sae vref"),
        "",
        "* bitline capacitance, a test current from 1 ns",
        f"itest rbl_idle 0 pwl(0 0 1n 0 1.01n {RBL_TEST_UA}u)",
        column_line("xidle", idle, "rbl_idle", "dout_idle", "pch_b sae vref"),
        ".ic v(rbl_idle)={vdd}",
    ]
    pattern = [(CHECKERBOARD[word] >> 0) & 1 for word in range(WORDS)]
    pattern[SENSED_WORD] = 0
    lines += cell_ic("xread", pattern)
    lines += cell_ic("xidle", [(CHECKERBOARD[word] >> 0) & 1 for word in range(WORDS)])
    lines += [
        "",
        ".options klu method=gear",
        ".tran 5p 3n",
        ".control",
        "save i(vrbl) v(rbl_idle)",
        "run",
        "let top = @vdd[dc] - 0.02",
        f"let bottom = @vdd[dc] - 0.02 - {SWING_SHARE} * @vdd[dc]",
        "meas tran read_a avg i(vrbl) from=0.5n to=1n",
        "meas tran top_at when v(rbl_idle)=$&top fall=1",
        "meas tran bottom_at when v(rbl_idle)=$&bottom fall=1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measured(text, names):
    found = simulate.parse_measures(text, names)
    for name, value in found.items():
        if not abs(value) < 1.0:
            raise SimulationError(f"measure {name} is {value}, out of range")
    return found


def terms_from(control, bitline, vdd):
    clock = control["clock_at"]
    swing = SWING_SHARE * vdd
    ramp = bitline["bottom_at"] - bitline["top_at"]
    terms = Terms(
        clock_wordline_ns=(control["wordline_at"] - clock) * 1e9,
        sense_enable_ns=(control["enable_at"] - clock) * 1e9,
        c_rbl_ff=RBL_TEST_UA * 1e-6 * ramp / swing * 1e15,
        i_read_ua=-bitline["read_a"] * 1e6,
        swing_v=swing,
        latch_ns=max(control["one_at"], control["zero_at"]) * 1e9 - control["enable_at"] * 1e9,
        output_ns=max(control["rdata_one_at"] - control["one_at"], control["rdata_zero_at"] - control["zero_at"]) * 1e9,
    )
    terms.check()
    return terms


def wiring_loads(netlist_text, columns):
    """Capacitors of `columns` extracted columns on the read row and the control nets, each
    net's wiring in the column taken to ground."""
    nets = {f"RWL{SENSED_WORD}": f"rwl{SENSED_WORD}", "PCH_B": "pch_b", "SAE": "sae", "VREF": "vref"}
    totals = dict.fromkeys(nets, 0.0)
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "rf_column"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            try:
                value = float(fields[3])
            except ValueError as error:
                raise SimulationError(f"unparsed capacitor in the extracted column: {line}") from error
            for net in fields[1:3]:
                if net in totals:
                    totals[net] += value
    if not all(totals.values()):
        missing = [net for net, total in totals.items() if not total]
        raise SimulationError(f"the extracted column has no wiring on {', '.join(missing)}")
    return [f"cwire_{nets[net]} {nets[net]} 0 {columns * total:.4e}" for net, total in totals.items()]


def block_terms(env):
    loads = column_loads_text(LOAD_COLUMNS, wires=False)
    (env.folder / "rf_column_loads.spice").write_text(loads)
    texts = {}
    for name, deck in (("control", control_deck(env)), ("bitline", bitline_deck(env))):
        path = env.folder / f"model_{name}.sp"
        path.write_text(deck)
        texts[name] = simulate.run_ngspice(path, env.folder / f"model_{name}.log")
    control = measured(texts["control"], ["clock_at", "wordline_at", "enable_at", "one_at", "zero_at", "rdata_one_at", "rdata_zero_at"])
    bitline = measured(texts["bitline"], ["read_a", "top_at", "bottom_at"])
    return terms_from(control, bitline, env.vdd)


def model_parameters(terms):
    return {
        "T_CLOCK_WORDLINE": terms.clock_wordline_ns,
        "T_SENSE_ENABLE": terms.sense_enable_ns,
        "C_RBL_FF": terms.c_rbl_ff,
        "I_READ_UA": terms.i_read_ua,
        "SWING_V": terms.swing_v,
        "T_LATCH": terms.latch_ns,
        "T_OUTPUT": terms.output_ns,
    }


def parse_model_log(text):
    """The model bench's figures; a failed check or a missing line is an error."""
    if "\nfinished\n" not in f"\n{text}":
        raise SimulationError("the model run did not finish")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    for name in ("model_access_ns", "bitline_ns", "sense_ns", "violations", "errors"):
        if name not in found:
            raise SimulationError(f"the model run printed no {name}")
    if found["errors"] or found["violations"]:
        raise SimulationError(f"the model run had {found['errors']:.0f} errors and {found['violations']:.0f} violations")
    return found


def run_model(folder, terms):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is not on PATH")
    image = folder / "model_access.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_model_access", "-o", str(image)]
    command += [f"-Ptb_model_access.{name}={value:.6f}" for name, value in model_parameters(terms).items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=False)
    (folder / "model_access.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}")
    return parse_model_log(result.stdout)


def macro_access(env):
    # the reads of bench read without its two rewritten words, which the model does not tell
    # apart, to keep the five corners' transistor reads short
    program = read_program(rewritten=False)
    run = simulate.MacroRun(
        env, name="macro_read", program=program, stop_ns=simulate.edge_ns(len(program) - 1), probes=("clk",),
    )
    result = run.run()
    if result.bits_lost:
        raise SimulationError(f"the transistor read lost {result.bits_lost} bits")
    clock = simulate.parse_wrdata(run.probe_file().read_text(), ["clk"])
    outputs = simulate.parse_wrdata((env.folder / "macro_read_rdata.txt").read_text(), simulate.RDATA_NETS)
    if clock[0] != outputs[0]:
        raise SimulationError("the probe and RDATA files have different time points")
    return post.read_access([outputs[0], clock[1]] + outputs[1:], env.vdd, measured_reads(program))


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise SimulationError(f"transistor access {transistor_ns} ns is not a figure")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def main():
    env = simulate.Environment.from_signoff()
    terms = block_terms(env)
    model = run_model(env.folder, terms)
    transistor_ns = macro_access(env)
    for name, value in dataclasses.asdict(terms).items():
        print(f"{name} = {value:.4f}")
    print(f"bitline_ns = {model['bitline_ns']:.4f}")
    print(f"sense_ns = {model['sense_ns']:.4f}")
    print(f"access_ns = {model['model_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"access_error_pct = {error_pct(model['model_access_ns'], transistor_ns):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

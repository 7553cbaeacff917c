#!/usr/bin/env python3
"""Reads of the whole macro with RADDR and RE changing at the pins by the timed model's setup
checks before the CLK rise, every other input launched from the edge before."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import simulate  # noqa: E402
from post import pin_setup, program_lost, read_access  # noqa: E402
from simulate import RDATA_NETS, ROOT, SimulationError, parse_wrdata, run_ngspice  # noqa: E402
from stimulus import PERIOD_NS, read_program  # noqa: E402

MODEL = ROOT / "model/rf16x16_model.sv"
VECTORS = ROOT / "build/vectors/read.vec"
FIXTURE = ROOT / "benches/rf_fixture_setup.spice"
STOP_NS = 136.0
SETUP_PINS = ["clk", "re"] + [f"raddr{bit}" for bit in range(4)]
FIRST_EDGE_NS = 5.0

# how much later a pin changes after its late clock source rises than CLK reaches the macro
# after the bench clock source, through the fixture's buffers and flip-flops, from runs of
# this bench at each corner
LAUNCH_NS = {
    "ss_cold": {"raddr": 0.614, "re": 0.573},
    "sf_cold": {"raddr": 0.462, "re": 0.417},
}
# the pins must change at the check or up to this much before it, the heaviest legal case;
# the pin edges of one run spread by about 30 ps from edge to edge at the bench's time step
LANDING_NS = 0.050
ATTEMPTS = 3
# the tolerances of bench read; at those of bench macro the pin edges moved by up to 0.2 ns
# from run to run against their late clocks
OPTIONS = "method=gear xtrtol=7"


def model_setup(name):
    match = re.search(rf"parameter real T_SETUP_{name.upper()}\s*=\s*([0-9.]+)", MODEL.read_text())
    if not match:
        raise SimulationError(f"{MODEL.name} has no T_SETUP_{name.upper()}")
    return float(match.group(1))


def deck_text(env, late, waves):
    lines = [
        "rf16x16 reads with RADDR and RE at the timed model's setup",
        f".include {env.header}",
        f".include {env.netlist}",
    ]
    lines += [f".include {ROOT / path}" for path in simulate.NETLISTS]
    lines += [
        f".include {FIXTURE}",
        f'.model rf_stimulus d_source(input_file="{VECTORS}")',
        f'.model rf_sleep_sequencer_cosim d_cosim simulation="{ROOT / simulate.SEQUENCER_IMAGE}" delay=10p',
        "",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p 4.9n {PERIOD_NS}n)",
        f"vclk_raddr clk_raddr_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS + late['raddr']:.4f}n 100p 100p 4.9n {PERIOD_NS}n)",
        f"vclk_re clk_re_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS + late['re']:.4f}n 100p 100p 4.9n {PERIOD_NS}n)",
        "",
        f".options klu {OPTIONS}",
        f".tran 250p {STOP_NS}n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in SETUP_PINS + RDATA_NETS),
        *simulate.BYPASS_AFTER_OP,
        f"wrdata {waves['pins']} " + " ".join(f"v({name})" for name in SETUP_PINS),
        f"wrdata {waves['rdata']} " + " ".join(f"v({name})" for name in ["clk"] + RDATA_NETS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate_reads(env, late, attempt):
    """One run of the read program with the late clocks at `late`; the pin setups of RADDR and
    RE with their edges, and the RDATA waveforms."""
    waves = {"pins": f"setup_pins{attempt}.txt", "rdata": f"read_waves{attempt}.txt"}
    for name in waves.values():
        (env.folder / name).unlink(missing_ok=True)
    deck = env.folder / f"read_setup{attempt}.sp"
    deck.write_text(deck_text(env, late, waves))
    run_ngspice(deck, env.folder / f"read_setup{attempt}.log")

    program = read_program()
    pins = parse_wrdata((env.folder / waves["pins"]).read_text(), SETUP_PINS)
    found = {
        "raddr": pin_setup(pins[:2] + pins[3:], env.vdd, [[(cycle.raddr >> bit) & 1 for cycle in program] for bit in range(4)]),
        "re": pin_setup(pins[:3], env.vdd, [[cycle.re for cycle in program]]),
    }
    return found, parse_wrdata((env.folder / waves["rdata"]).read_text(), ["clk"] + RDATA_NETS)


def main():
    env = simulate.Environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in LAUNCH_NS:
        raise SimulationError(f"no launch delay of the late flip-flops at corner '{corner}', "
                              f"only at {', '.join(LAUNCH_NS)}")
    for needed in (VECTORS, FIXTURE, ROOT / simulate.SEQUENCER_IMAGE):
        if not needed.is_file():
            raise SimulationError(f"missing {needed}, run make all")
    target = {name: model_setup(name) for name in ("raddr", "re")}
    aim = {name: target[name] + LANDING_NS / 2 for name in target}
    late = {name: PERIOD_NS - aim[name] - LAUNCH_NS[corner][name] for name in target}

    # the launch delay moves by tens of picoseconds with the late edge, so a run that lands
    # off the window moves its late clock by the miss and runs again
    for attempt in range(1, ATTEMPTS + 1):
        found, columns = simulate_reads(env, late, attempt)
        missed = {name: found[name][0] - aim[name] for name in target}
        landed = all(abs(miss) <= LANDING_NS / 2 for miss in missed.values())
        print(f"read_setup: run {attempt}, " + ", ".join(f"{name.upper()} {found[name][0]:.4f} ns" for name in target),
              file=sys.stderr)
        if landed:
            break
        late = {name: late[name] + missed[name] for name in target}
    else:
        raise SimulationError(f"RADDR and RE did not land within {LANDING_NS * 1e3:.0f} ps above the model's "
                              f"checks in {ATTEMPTS} runs; set LAUNCH_NS of {corner} from the last")

    for name, (setup, pin, edge) in found.items():
        print(f"{name}_setup_ns = {setup:.4f}")
        print(f"{name}_setup_edge = {edge}")
        print(f"{name}_model_setup_ns = {target[name]:.3f}")
    print(f"raddr_setup_bit = {found['raddr'][1]}")
    print(f"runs = {attempt}")
    lost = program_lost(columns, read_program(), env.vdd)
    print(f"bits_lost = {lost}")
    if not lost:
        print(f"access_ns = {read_access(columns, env.vdd):.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"read_setup: {error}", file=sys.stderr)
        sys.exit(1)

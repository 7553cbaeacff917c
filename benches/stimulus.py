"""Cycle programs for the rf16x16 testbenches and their d_source vector files.

Every input reaches the macro from a kit flip-flop on the bench clock, so the
value that the macro samples at edge k is put on the flip-flop's D input half a
cycle before edge k-1.
"""

import argparse
import dataclasses
import pathlib

WORDS = 16
BITS = 16
PERIOD_NS = 10.0
FIRST_EDGE_NS = 15.0

# order of the d_source outputs, as wired in benches/rf_fixture.spice
PINS = (
    ["rst_n", "sleep", "we", "re"]
    + [f"waddr{bit}" for bit in range(4)]
    + [f"raddr{bit}" for bit in range(4)]
    + [f"wdata{bit}" for bit in range(BITS)]
)

CHECKERBOARD = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(WORDS)]
INVERSE = [value ^ 0xFFFF for value in CHECKERBOARD]


@dataclasses.dataclass
class Cycle:
    rst_n: int = 1
    sleep: int = 0
    we: int = 0
    waddr: int = 0
    wdata: int = 0
    re: int = 0
    raddr: int = 0
    expect: int | None = None
    hold: int | None = None
    label: str = ""

    def pins(self):
        values = {"rst_n": self.rst_n, "sleep": self.sleep, "we": self.we, "re": self.re}
        for bit in range(4):
            values[f"waddr{bit}"] = (self.waddr >> bit) & 1
            values[f"raddr{bit}"] = (self.raddr >> bit) & 1
        for bit in range(BITS):
            values[f"wdata{bit}"] = (self.wdata >> bit) & 1
        return [values[name] for name in PINS]


def edge_ns(index):
    """Time of rising edge `index` of the bench clock."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def read_order(offset):
    """Every word once, never the word just written or read before it."""
    return [(7 * step + offset) % WORDS for step in range(WORDS)]


def write_words(pattern):
    return [Cycle(we=1, waddr=word, wdata=pattern[word], label=f"write {word}") for word in range(WORDS)]


def read_words(pattern, offset):
    return [
        Cycle(re=1, raddr=word, expect=pattern[word], label=f"read {word}")
        for word in read_order(offset)
    ]


def vector_text(cycles):
    """d_source lines: each cycle's value is set half a period before the previous edge."""
    lines = ["* time " + " ".join(PINS)]
    for index, cycle in enumerate(cycles):
        # the flip-flops launch it at edge index-1, the macro samples it at edge index
        at = edge_ns(index - 1) - PERIOD_NS / 2
        lines.append(f"{at:.4f}e-9 " + " ".join(f"{value}s" for value in cycle.pins()))
    return "\n".join(lines) + "\n"


def expectations(cycles):
    """(edge index, expected word) of every read that must return data."""
    return [(index, cycle.expect) for index, cycle in enumerate(cycles) if cycle.expect is not None]


def reset_then_wake(cycles_asleep=2):
    """Power-up: reset asleep, SLEEP released, two cycles to the first access."""
    program = [Cycle(rst_n=0, sleep=1, label="reset") for _ in range(cycles_asleep)]
    program.append(Cycle(rst_n=1, sleep=1, label="asleep"))
    program.append(Cycle(sleep=0, label="wake w"))
    program.append(Cycle(label="wake w+1"))
    return program


def read_program():
    """Write both values into word 5 and word 10, then read each."""
    program = reset_then_wake()
    program += [
        Cycle(we=1, waddr=5, wdata=0x0000, label="write 5"),
        Cycle(we=1, waddr=10, wdata=0xFFFF, label="write 10"),
        Cycle(re=1, raddr=5, expect=0x0000, label="read 5"),
        Cycle(re=1, raddr=10, expect=0xFFFF, label="read 10"),
        Cycle(re=1, raddr=5, expect=0x0000, label="read 5"),
        Cycle(label="idle"),
    ]
    return program


def power_program():
    """One read and one write per cycle on different words, checkerboard and inverse in turn."""
    program = reset_then_wake()
    program += [Cycle(we=1, waddr=word, wdata=CHECKERBOARD[word], label="fill") for word in range(2)]
    for step in range(8):
        pattern = CHECKERBOARD if step % 2 == 0 else INVERSE
        write_word = step % 2
        read_word = 1 - write_word
        program.append(
            Cycle(we=1, waddr=write_word, wdata=pattern[write_word], re=1, raddr=read_word, label="power")
        )
    program.append(Cycle(label="idle"))
    return program


def wake_program():
    """Reset asleep, SLEEP released just after edge 2, so w is edge 3; reads from w+2 on."""
    program = [Cycle(rst_n=0, sleep=1, label="sleep point"), Cycle(sleep=1, label="asleep"), Cycle(sleep=1)]
    program.append(Cycle(label="wake w"))
    program.append(Cycle(label="wake w+1"))
    program += [Cycle(re=1, raddr=word, expect=CHECKERBOARD[word], label=f"read {word}") for word in (0, 1)]
    program.append(Cycle(label="idle"))
    return program


def sleep_program():
    return [Cycle(rst_n=0, sleep=1, label="sleep point"), Cycle(sleep=1, label="asleep")]


PROGRAMS = {"read": read_program, "power": power_program, "wake": wake_program, "sleep": sleep_program}

# edges that the plain benches measure, by the programs above
READ_EDGES = (8, 9)
WAKE_EDGE = 3


def cells_text(pattern):
    """Sleep-point cell voltages that store a pattern, for benches that start asleep.

    The cells are held with .ic during the operating point, because ngspice's gmin
    stepping drops nodesets and leaves some cells at their metastable point.
    """
    lines = ["* generated by benches/stimulus.py, do not edit"]
    for word in range(WORDS):
        for bit in range(BITS):
            value = (pattern[word] >> bit) & 1
            q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
            node = f"xdut.xcol{bit}.xcell{word}"
            lines.append(f".ic v({node}.q)={q} v({node}.qb)={qb}")
    return "\n".join(lines) + "\n"


def fixture_text():
    """The bench around the macro, shared by every deck."""
    ports = (
        ["clk", "we"] + [f"waddr{bit}" for bit in range(4)] + [f"wdata{bit}" for bit in range(BITS)]
        + ["re"] + [f"raddr{bit}" for bit in range(4)] + ["sleep", "rst_n", "vref"]
        + [f"rdata{bit}" for bit in range(BITS)] + ["ready", "vdd_macro", "0"]
    )
    sources = " ".join(f"s_{pin}" for pin in PINS)
    drives = " ".join(f"d_{pin}" for pin in PINS)
    lines = [
        "* generated by benches/stimulus.py, do not edit",
        "* rf_fixture: bench clock, input flip-flops, reference, macro and output loads",
        "* the deck supplies clk_src and the model rf_stimulus",
        "",
        "* the macro has a supply of its own, so its current can be measured",
        "vdd vdd 0 {vdd}",
        "vmacro vdd_macro 0 {vdd}",
        "",
        "* clock through a kit driver",
        "xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16",
        "",
        "* vectors to the flip-flop inputs",
        f"astim [{sources}] rf_stimulus",
        f"abridge [{sources}] [{drives}] rf_stimulus_dac",
        ".model rf_stimulus_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)",
        "",
        "* synchronous inputs from flip-flops on the bench clock, RST_N from a buffer",
        "xdrv_rst_n d_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
    ]
    lines += [f"xff_{pin} clk d_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__dfxtp_1" for pin in PINS if pin != "rst_n"]
    lines += [
        "",
        "* reference through 1 kOhm",
        "vref vref_src 0 {0.8*vdd}",
        "rvref vref_src vref 1k",
        "",
        "xdut " + " ".join(ports) + " rf16x16",
        "",
        "* output loads",
    ]
    lines += [f"xload_rdata{bit} rdata{bit} 0 0 vdd vdd load_rdata{bit} sky130_fd_sc_hd__inv_2" for bit in range(BITS)]
    lines.append("xload_ready ready 0 0 vdd vdd load_ready sky130_fd_sc_hd__inv_2")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="writes the d_source vector files of the plain benches")
    parser.add_argument("out", help="folder for NAME.vec")
    parser.add_argument("--fixture", help="also write the bench fixture here")
    args = parser.parse_args()
    if args.fixture:
        pathlib.Path(args.fixture).write_text(fixture_text())
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, program in PROGRAMS.items():
        (out / f"{name}.vec").write_text(vector_text(program()))
    (out / "checkerboard_cells.spice").write_text(cells_text(CHECKERBOARD))


if __name__ == "__main__":
    main()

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

POWER_WORD = 0xAAAA
# cycles ahead of the power window, enough for the counting program to write the words it
# reads and rewrites there, and the window's own
POWER_FILL = 9
POWER_WINDOW = 8
# each address changes in three or four bits from one to the next, and back to the first
POWER_SPREAD_WORDS = (0, 15, 8, 3, 14)

CHECKERBOARD = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(WORDS)]
INVERSE = [value ^ 0xFFFF for value in CHECKERBOARD]

# rows 0 and 15 lie at the ends of the column and of the decoder, 5 and 10 differ in every
# address bit the other way round
READ_WORDS = (0, 15, 0, 5, 10, 5)
# end rows read in the cycle after a write of their inverse, which flips every bit of the word
READ_REWRITTEN = (15, 0)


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


def vector_text(cycles):
    """d_source lines: each cycle's value is set half a period before the previous edge."""
    lines = ["* time " + " ".join(PINS)]
    for index, cycle in enumerate(cycles):
        # the flip-flops launch it at edge index-1, the macro samples it at edge index
        at = edge_ns(index - 1) - PERIOD_NS / 2
        lines.append(f"{at:.4f}e-9 " + " ".join(f"{value}s" for value in cycle.pins()))
    return "\n".join(lines) + "\n"


def reset_then_wake():
    """Power-up: reset asleep, RST_N released with SLEEP still high, SLEEP sampled low at the
    next edge, two cycles to the first access."""
    return [Cycle(rst_n=0, sleep=1, label="reset"), Cycle(label="wake w"), Cycle(label="wake w+1")]


def read_program(rewritten=True):
    """Reads that change every address bit, rising and falling, between the end rows 0 and 15
    and between rows 5 and 10, each flipping every RDATA bit, with a write in most cycles.
    Then, with rewritten, each end row is written with its inverse while another word is read,
    and read in the next cycle."""
    program = reset_then_wake()
    program.append(Cycle(we=1, waddr=0, wdata=CHECKERBOARD[0], label="write 0"))
    writes = [15, 5, 10]
    for index, word in enumerate(READ_WORDS):
        cycle = Cycle(re=1, raddr=word, expect=CHECKERBOARD[word], label=f"read {word}")
        if index < len(writes):
            cycle.we, cycle.waddr, cycle.wdata = 1, writes[index], CHECKERBOARD[writes[index]]
            cycle.label += f", write {writes[index]}"
        program.append(cycle)

    for word in READ_REWRITTEN if rewritten else ():
        before = program[-1]
        before.we, before.waddr, before.wdata = 1, word, INVERSE[word]
        before.label += f", write {word}"
        program.append(Cycle(re=1, raddr=word, expect=INVERSE[word], label=f"read {word}"))
    program.append(Cycle(label="idle"))
    return program


def hold_program():
    """Every cycle's address, data and enables differ from the next cycle's, so a latch that
    takes the next value loses a word; an entry at s carries a read and a write and turns back."""
    program = reset_then_wake()
    program += [
        Cycle(we=1, waddr=5, wdata=0x0000, label="write 5"),
        Cycle(we=1, waddr=10, wdata=0xFFFF, label="write 10"),
        Cycle(we=1, waddr=3, wdata=0x5555, re=1, raddr=5, expect=0x0000, label="read 5, write 3"),
        Cycle(we=1, waddr=12, wdata=0xAAAA, re=1, raddr=10, expect=0xFFFF, label="read 10, write 12"),
        Cycle(sleep=1, we=1, waddr=7, wdata=0x33CC, re=1, raddr=3, expect=0x5555, label="entry s"),
        Cycle(label="turned back"),
        Cycle(re=1, raddr=12, expect=0xAAAA, label="read 12"),
        Cycle(re=1, raddr=7, expect=0x33CC, label="read 7"),
        Cycle(label="idle"),
    ]
    return program


def power_cycles(steps, write, read):
    """Power-up, then one read and one write per cycle: write(step) gives the word and value
    written, read(step) the word read, or None."""
    program = reset_then_wake()
    memory = [None] * WORDS
    for step in range(steps):
        word, value = write(step)
        cycle = Cycle(we=1, waddr=word, wdata=value, label="power")
        source = read(step)
        if source is not None:
            cycle.re, cycle.raddr, cycle.expect = 1, source, memory[source]
        memory[word] = value
        program.append(cycle)
    program.append(Cycle(label="idle"))
    return program


def spread_power_program():
    """Five words in turn, each read in the cycle after its write, with the data alternating
    between a word and its complement; the count is odd, so every write flips its word."""
    words = POWER_SPREAD_WORDS
    return power_cycles(
        POWER_FILL + POWER_WINDOW,
        lambda step: (words[step % len(words)], POWER_WORD if step % 2 == 0 else POWER_WORD ^ 0xFFFF),
        lambda step: words[(step - 1) % len(words)] if step else None,
    )


def counting_power_program():
    """The checkerboard into the first words, then each word in turn written with its inverse
    while the next word is read."""
    def write(step):
        if step < POWER_FILL:
            return step, CHECKERBOARD[step]
        word = step - POWER_FILL
        return word, INVERSE[word]

    def read(step):
        if step < POWER_FILL:
            return step - 2 if step >= 2 else None
        return step - POWER_FILL + 1

    return power_cycles(POWER_FILL + POWER_WINDOW, write, read)


def complement_power_program():
    """Writes that alternate between words 5 and 10, each flipping its word, and reads that
    alternate between words 3 and 12, which hold complementary data."""
    values = {5: POWER_WORD, 10: POWER_WORD}

    def write(step):
        if step < 2:
            return (3, POWER_WORD) if step == 0 else (12, POWER_WORD ^ 0xFFFF)
        word = 5 if step % 2 == 0 else 10
        value = values[word]
        values[word] ^= 0xFFFF
        return word, value

    return power_cycles(POWER_FILL + POWER_WINDOW, write, lambda step: (3 if step % 2 else 12) if step else None)


POWER_PROGRAMS = {
    "spread": spread_power_program,
    "counting": counting_power_program,
    "complement": complement_power_program,
}


def power_program(name="spread"):
    if name not in POWER_PROGRAMS:
        raise ValueError(f"no power program '{name}'; the programs are {', '.join(POWER_PROGRAMS)}")
    return POWER_PROGRAMS[name]()


def toggles(program):
    """Per cycle, the bits that its accepted write flips in the array and the RDATA bits that
    its read toggles, from a plain register-file replay with every word first unknown."""
    memory = [None] * WORDS
    rdata = None
    counts = []
    for cycle in program:
        written = read = 0
        if cycle.re:
            value = memory[cycle.raddr]
            if value is not None and rdata is not None:
                read = bin(value ^ rdata).count("1")
            rdata = value
        if cycle.we:
            before = memory[cycle.waddr]
            if before is not None:
                written = bin(before ^ cycle.wdata).count("1")
            memory[cycle.waddr] = cycle.wdata
        counts.append((written, read))
    return counts


def wake_program():
    """Reset asleep, SLEEP released just after edge 2, so w is edge 3, and reads from w+2 on.
    Then two entries that turn back, SLEEP high for one sampled edge and for two, each
    released just after its last high edge and followed by a read of a word held since reset."""
    program = [Cycle(rst_n=0, sleep=1, label="sleep point"), Cycle(sleep=1, label="asleep"), Cycle(sleep=1)]
    program.append(Cycle(label="wake w"))
    program.append(Cycle(label="wake w+1"))
    program += [wake_read(word) for word in (0, 1)]
    for high_edges, word in ((1, 3), (2, 6)):
        program.append(Cycle(sleep=1, re=1, raddr=word - 1, expect=CHECKERBOARD[word - 1], label="entry s"))
        program += [Cycle(sleep=1, label="entry held") for _ in range(high_edges - 1)]
        program.append(Cycle(label="turned back"))
        program.append(wake_read(word))
    program.append(Cycle(label="idle"))
    return program


def wake_read(word):
    return Cycle(re=1, raddr=word, expect=CHECKERBOARD[word], label=f"read {word}")


def releases(program):
    """(edge after which SLEEP falls at the macro, edge of the first access after it) for each
    release; the flip-flop launches a cycle's value at the edge before it."""
    found = []
    for index in range(1, len(program)):
        if program[index - 1].sleep and not program[index].sleep:
            first = next(later for later in range(index, len(program)) if program[later].expect is not None)
            found.append((index - 1, first))
    return found


def sleep_program():
    return [Cycle(rst_n=0, sleep=1, label="sleep point"), Cycle(sleep=1, label="asleep")]


PROGRAMS = {"read": read_program, "hold": hold_program, "power": power_program, "wake": wake_program, "sleep": sleep_program}

def measured_reads(program):
    """Edge and word of every read of a program but the first, whose RDATA before it is unknown
    after the wake."""
    reads = {edge: cycle.expect for edge, cycle in enumerate(program) if cycle.expect is not None}
    reads.pop(min(reads))
    return reads


READS = measured_reads(read_program())
READ_EDGES = tuple(READS)
# the power window leaves out the power-up, the fill and the idle cycle
POWER_EDGES = (3 + POWER_FILL, 3 + POWER_FILL + POWER_WINDOW)


# bench flip-flops whose slave latch a sleep point holds low, SLEEP's set by each deck
HELD_FLOPS = [pin for pin in PINS if pin not in ("rst_n", "sleep")]


def sleep_holds(cells, latch_sides, flops=HELD_FLOPS, vref="{0.8*vdd}"):
    """Lines that hold every latch of a sleep point through its operating point, under the
    net names of the extracted column and kit cells: each cell node in `cells` at its level, the SR latch of each
    sense amplifier at VDD on the side that `latch_sides` names, the slave latch of each
    bench flip-flop low, and each column's sampled reference at VREF, which only the leakage
    of its open switch sets and which dynamic gmin stepping does not find.

    ngspice's gmin stepping starts from zero and drops nodesets, so a latch that nothing holds
    settles wherever the stepping leaves it, often at its metastable point. A hold is a
    behavioural source of 1 S that conducts only at time zero, because .ic costs a scan of the
    whole matrix for every held node at every Newton step of the operating point.
    """
    levels = dict(cells)
    levels.update({f"xdut.xcol{column}.xsense_{side}": "{vdd}" for column, side in enumerate(latch_sides)})
    levels.update({f"xff_{pin}.a_891_413": "0" for pin in flops})
    levels.update({f"xdut.xcol{column}.vref_l": vref for column in range(len(latch_sides))})
    return [
        f"bhold{index} {node} 0 i=time > 0 ? 0 : v({node}) - ({level})"
        for index, (node, level) in enumerate(levels.items())
    ]


def sleep_point_text(pattern, vref="{0.8*vdd}"):
    """Holds of a sleep point that stores a pattern, for the benches that start asleep, with
    each sampled reference at the level of VREF in sleep.

    Every SR latch holds a one, the stale word that would charge all sixteen RDATA outputs at
    wake if the valid flag let it through.
    """
    cells = {}
    for word in range(WORDS):
        for bit in range(BITS):
            q, qb = ("{vdd}", "0") if (pattern[word] >> bit) & 1 else ("0", "{vdd}")
            node = f"xdut.xcol{bit}.xcell{word}"
            cells[f"{node}_q"] = q
            cells[f"{node}_qb"] = qb
    lines = ["* generated by benches/stimulus.py, do not edit"]
    lines += sleep_holds(cells, ["q"] * BITS, vref=vref)
    return "\n".join(lines) + "\n"


def fixture_text(lag=False, setup=False):
    """The bench around the macro, shared by every deck; with lag, the macro's clock comes
    from the bench clock through kit delay cells, behind the input flip-flops; with setup,
    RADDR and RE are launched again by flip-flops on the late clocks clk_raddr_src and
    clk_re_src, which the deck supplies."""
    macro_clock = "clk_macro" if lag else "clk"
    late = {"re": "clk_re"} | {f"raddr{bit}": "clk_raddr" for bit in range(4)} if setup else {}
    clocks = "clk_src, clk_raddr_src, clk_re_src" if setup else "clk_src"
    ports = (
        [macro_clock, "we"] + [f"waddr{bit}" for bit in range(4)] + [f"wdata{bit}" for bit in range(BITS)]
        + ["re"] + [f"raddr{bit}" for bit in range(4)] + ["sleep", "rst_n", "vref"]
        + [f"rdata{bit}" for bit in range(BITS)] + ["ready", "vdd_macro", "0"]
    )
    sources = " ".join(f"s_{pin}" for pin in PINS)
    drives = " ".join(f"d_{pin}" for pin in PINS)
    lines = [
        "* generated by benches/stimulus.py, do not edit",
        "* rf_fixture: bench clock, input flip-flops, reference, macro and output loads",
        f"* the deck supplies {clocks} and the model rf_stimulus",
        "",
        "* the macro has a supply of its own, so its current can be measured",
        "vdd vdd 0 {vdd}",
        "vmacro vdd_macro 0 {vdd}",
        "",
        "* clock through a kit driver",
        "xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16",
    ]
    if lag:
        lines += [
            "",
            "* macro clock about 0.6 ns behind the flip-flops' at ff, 100 C",
            "xlag0 clk 0 0 vdd vdd clk_lag sky130_fd_sc_hd__clkdlybuf4s50_1",
            "xlag1 clk_lag 0 0 vdd vdd clk_macro sky130_fd_sc_hd__clkdlybuf4s50_1",
        ]
    lines += [
        "",
        "* vectors to the flip-flop inputs",
        f"astim [{sources}] rf_stimulus",
        f"abridge [{sources}] [{drives}] rf_stimulus_dac",
        ".model rf_stimulus_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)",
        "",
        "* synchronous inputs from flip-flops on the bench clock, RST_N from a buffer",
        "xdrv_rst_n d_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
    ]
    lines += [
        f"xff_{pin} clk d_{pin} 0 0 vdd vdd {'q_' + pin if pin in late else pin} sky130_fd_sc_hd__dfxtp_1"
        for pin in PINS if pin != "rst_n"
    ]
    if setup:
        # the late flip-flops take D from the bench's, because the vectors move D half a cycle
        # before each bench edge, which is before the late edge
        lines += [
            "",
            "* RADDR and RE from flip-flops on late copies of the bench clock",
            "xclk_raddr clk_raddr_src 0 0 vdd vdd clk_raddr sky130_fd_sc_hd__clkbuf_4",
            "xclk_re clk_re_src 0 0 vdd vdd clk_re sky130_fd_sc_hd__clkbuf_4",
        ]
        lines += [f"xff_late_{pin} {clock} q_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__dfxtp_1" for pin, clock in late.items()]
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


# wiring of one column in fF, summed over every capacitor on the net in the column's extraction
COLUMN_WIRE_FF = {"WWL0": 1.924, "RWL0": 1.266, "WWL1": 1.927, "RWL1": 1.436, "PCH_B": 6.787, "SAE": 8.455, "VREF": 0.24}


def column_loads_text(columns=BITS - 1, wires=True):
    """The other columns of the array as loads on two rows and on PCH_B, SAE and VREF, for the
    benches that simulate one column; without wires, their wire share is the bench's to add."""
    lines = [
        "* generated by benches/stimulus.py, do not edit",
        f"* rf_column_loads: the other {columns} columns on two wordline pairs and on PCH_B, SAE and VREF",
        ".subckt rf_column_loads WWL0 RWL0 WWL1 RWL1 PCH_B SAE VREF VDD VSSP VSS",
        "",
        "* cells of the two rows, their bitlines precharged",
    ]
    for row in range(2):
        lines += [f"xcell{row}_{column} WWL{row} VDD VDD RWL{row} VDD VDD VSS rf_bitcell" for column in range(columns)]
    lines += ["", "* precharge, sampled reference and sense of each column"]
    for column in range(columns):
        lines.append(f"xpch{column} PCH_B RBL{column} VDD rf_precharge")
        lines.append(f"xref{column} PCH_B VREF VREF_L{column} VDD VSS rf_reference")
        lines.append(f"xsense{column} SAE RBL{column} VREF_L{column} DOUT{column} VDD VSSP VSS rf_sense")
    if wires:
        lines += ["", "* their wiring of the row and control nets"]
        for net, wiring in COLUMN_WIRE_FF.items():
            lines.append(f"cwire_{net.lower()} {net} VSS {round(columns * wiring, 3):g}f")
    lines += [".ends rf_column_loads", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="writes the d_source vector files of the plain benches")
    parser.add_argument("out", help="folder for NAME.vec")
    parser.add_argument("--fixture", help="also write the bench fixtures into this folder")
    parser.add_argument("--power-program", choices=POWER_PROGRAMS, default="spread",
                        help="traffic of power.vec (default: spread, the heaviest)")
    args = parser.parse_args()
    if args.fixture:
        folder = pathlib.Path(args.fixture)
        (folder / "rf_fixture.spice").write_text(fixture_text())
        (folder / "rf_fixture_lag.spice").write_text(fixture_text(lag=True))
        (folder / "rf_fixture_setup.spice").write_text(fixture_text(setup=True))
        (folder / "rf_column_loads.spice").write_text(column_loads_text())
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, program in PROGRAMS.items():
        cycles = power_program(args.power_program) if name == "power" else program()
        (out / f"{name}.vec").write_text(vector_text(cycles))
    (out / "sleep_point.spice").write_text(sleep_point_text(CHECKERBOARD))
    (out / "sleep_point_vref_off.spice").write_text(sleep_point_text(CHECKERBOARD, vref="0"))


if __name__ == "__main__":
    main()

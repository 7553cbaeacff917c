# rf16x16

rf16x16 is a 16-word by 16-bit register file macro on SKY130 for the scratch registers of a small processor core. It has one write port and one read port at 100 MHz. The array of 8T cells stays on VDD and VSS at all times, while the periphery returns to a virtual ground, VSS_P, that an nfet_01v8 footer connects to VSS. In sleep the wordlines are clamped and the footer opens, so the periphery stops leaking and the cells keep their data. On wake a weak footer finger discharges VSS_P before the main switch closes, and the first access is accepted two cycles after SLEEP is sampled low.

```
   WE WADDR WDATA  RE RADDR        CLK            SLEEP RST_N
        |             |             |                |
   hold delays and input latches    clock gate     hold delay
   (open while CLK is low,          and delay        |
    WE and RE gated by READY)       chain          sleep sequencer
        |             |             |  |           (own clock gate, always on)
   write predecode  read predecode  |  SAE, PCH_B    |  |   |   |   |   READY
        |             |           WL_EN              |  |   |   RDATA_EN
   16 nand3 -> WL_B  16 nand3 -> WL_B                |  |   ACTIVE
   32 always-on NOR2 (WL_B, CLAMP) -> WWL, RWL <-----+  |
        |                                               |
   16 drawn columns: 16 8T cells, RBL precharge,        |
   StrongARM latch against VREF, SR latch               |
   16 write drivers on WBL and WBLB                     |
        |                                               |
   RDATA valid flag and isolation (always on) -> RDATA  |
   periphery on VSS_P -- footer: weak finger, main switch -- VSS
```

## Results

All figures in this table but those of row setup_reads were made by one CI run, `bash .ci/run` on a clean clone of commit 08fee15 in a folder made by `mktemp -d`, with an empty HOME, on 2026-12-28. That run took 2872 s of wall time and 180.2 CPU-minutes (176.4 min user, 3.7 min system), with signoff on five cores, within the project's budget of 200. The CI runs of commits 98e3f35 and c68c7fb, on the same circuits and benches, took 3365 s and 217.6 CPU-minutes and 3169 s and 203.1 CPU-minutes, over it, so the budget stands in signoff/pending (ci_budget). The CI run of commit 516425f, which added bench read_setup at two corners, took 4399 s and 290.0 CPU-minutes (285.3 min user, 4.7 min system), with every bench slower than in the run of 08fee15, bench macro by about a third. Every figure comes from ngspice on transistors, except the model's own figure and the sequencer's, which come from Icarus and from the OpenROAD flow. The read column is its layout's extraction (capacitance only, marked extracted), every kit standard cell is its layout extracted with capacitance, and every other block is its schematic with junction areas and estimated wire loads. The benches that simulate the whole macro or its read path, except the sleep benches, let ngspice bypass the devices that hold still once the operating point is found.

| Row | Corner | Limit | Figure | View | Status |
|---|---|---|---|---|---|
| function_typical | tt | 0 bits lost | 0, with 0 lost at the end of the entry | extracted column | met |
| function_corners | tt, ss_cold, ff_hot, sf_cold, fs_hot | 0 bits lost | 0 at each corner | extracted column | met |
| read_access | ss_cold | at most 4.0 ns | 3.442 ns, with SAE 0.311 ns after the last read-0 RBL has fallen by 0.4 VDD | extracted column | met |
| read_margin | ff_hot, 30 samples | at least 100 mV after 3 sigma | 294.8 mV (mean 364.3 mV, sigma 23.2 mV, 319.1 to 410.7 mV by sample, set by read-1 to within the search's 8 mV; read-0 decided right with VREF at 1.042 V in every sample, so its margin is at least 542 mV) | extracted column | met |
| wake_time | ss_cold | at most 40 ns | 32.807 ns, from VSS_P at 0.695 V | extracted column | met |
| sleep_current | tt | at most 100 nA | 4.38 nA with CLK stopped, after 5 ms in sleep, VSS_P at 1.435 V and moving by -0.34 mV over the last millisecond | extracted column | met |
| active_power | tt | at most 1.2 mW | 1.109 mW on the spread program below | extracted column | met |
| wake_peak_current (stretch) | ff_hot at -40 C | at most 5 mA | not measured: no operating point of the sleep point was reached there (signoff/pending) | extracted column | open |
| sleep_current_hot (stretch) | ff_hot | at most 2000 nA | 1911.8 nA, after 5 ms in sleep, VSS_P at 1.625 V | extracted column | met |
| model_agreement | all five | at most 10 % | 3.02, 4.18, 1.88, 3.28 and 2.45 % at tt, ss_cold, ff_hot, sf_cold and fs_hot | model against extracted column | met |
| sequencer_bench | | 0 checks | 0 failed or unreached | model in Icarus | met |
| sequencer_reset | | 0 outputs | 0 unknown | RTL in Icarus | met |
| sequencer_route | | 0 violations | 0 | OpenROAD, sky130hd | met |
| sequencer_setup_slack, sequencer_hold_slack | slow and fast libraries, 5 % derate | at least 0 ns | 0.072 ns setup, 0.327 ns hold | OpenROAD, sky130hd | met |
| rdata_hold (own row) | all five | 0 bits lost | 0 at each corner | extracted column | met |
| wake_abort (own row) | ss_cold | at most 40 ns | 22.846 ns (22.846 ns for SLEEP high one edge, 22.834 ns for two) | extracted column | met |
| duty_cycle (own row) | ss_cold | 0 bits lost | 0 with CLK high for 55 % of the period | extracted column | met |
| setup_reads (own row) | ss_cold, sf_cold | 0 bits lost | 0 at both, with RADDR and RE 2.224 and 2.341 ns before the rise at ss_cold and 2.204 and 2.347 ns at sf_cold (CI run of 516425f) | extracted column | met |
| hold_skew (own row) | ff_hot, fs_hot | 0 bits lost | 0 at both, with the macro clock 0.786 and 0.873 ns behind the flip-flops | extracted column | met |
| sleep_clocked (own stretch row) | tt | at most 2000 nA | 1451.6 nA with CLK running at 100 MHz in sleep, from the macro's supply (the core's clock driver charges about 5.6 fF at the pin besides) | extracted column | met |
| column_function (column configuration) | tt, ss_cold, ff_hot | 0 bits lost | 0 at each corner, DRC clean, LVS matched (156 devices, 42 ports) | extracted column | met |

Active power is taken on the spread program: words 0, 15, 8, 3 and 14 are written in turn, each with the complement of the word written before it, and each is read in the cycle after its write, so that both addresses change in three or four bits, every write flips its word and every RDATA bit toggles in every cycle. Of the programs that bench power offers it is the heaviest (Design failures, "Active power over its limit with the cells' layout"). The column configuration simulates the bench's kit cells from their SPICE, because a cell listed there is judged as a drawn layout of the project. At tt ngspice reaches the sleep point of bench sleep only by its transient fallback, which signoff notes in its log, so the bench holds the macro in sleep for 5 ms, by which VSS_P has settled to within a millivolt a millisecond, and takes the current over the last 100 us (Design failures, "Sleep current taken before VSS_P had settled").

The verdicts of that run were SIGNOFF PASS for the column and for the macro. signoff/pending, which CI prints, holds the kick of the sense pair on a floating RBL, which three attempts did not bring to its aim, the wake peak at ff, -40 C, which is not measured, and the CI time. SLEEP's setup at ss_cold, measured later outside CI over the plan's 2 ns, has joined them. The four planted faults were caught: the layout fault (a via left out between the read stacks and RBL) by LVS, the circuit fault that takes the read wordline enables from the write-pulse chain by read_access (4.862 ns), which also moves the model's clock terms, the circuit fault that enables the replica row from the write-pulse chain by read_access (4.547 ns), and the logic fault that closes the main switch a cycle late by the sequencer testbench (45 failed checks). The datasheet (doc/datasheet.rst) gives the model's terms at every corner, the active power by block, the setup and hold of each input and the plots. Runs outside CI at the crossings of the ranges are in doc/crossings.rst.

## Sleep current by block

The split below comes from bench sleep_split (benches/sleep_split.sp, outside CI), which simulates the sleep point of bench sleep on a copy of the macro, typed out by benches/sleep_split.py, whose sequencer and always-on cells draw from supplies of their own. The footer's share is the current of its two devices, which carries the leakage of the gated periphery into VSS. The rest of the VDD current is the array with the junction leakage of the periphery. The runs were `signoff sim benches/crossings_regfile.toml sleep_split --corner tt` and `--corner ff_hot` on the netlists of commit 041258c, with CLK stopped, gmin at 1e-15, the extracted column and the kit's standard cells from their SPICE, without junctions or wiring. That commit had no and2_1 at the clock pin, so the split leaves out that one always-on gate, and its totals were within 1 % of bench sleep on the same netlists. The split was not run again on the present circuits with the cells' extracted layout.

| Block | tt (nA) | ff_hot (nA) |
|---|---|---|
| Array and periphery junctions | 3.80 | 1696.8 |
| Always-on cells (input and output buffers, clock gates, wordline NOR2, RDATA isolation) | 0.26 | 171.8 |
| Footer (gated periphery through the open switch) | 0.15 | 23.0 |
| Sequencer, synthesized, at transistor level | 0.15 | 12.8 |
| Total | 4.36 | 1904.5 |
| VSS_P in sleep | 1.412 V | 1.609 V |

Two changes were simulated at ff_hot against the stretch row, which the design meets as it stands, and neither was adopted. A main switch of 0.18 um instead of 0.15 um cut the footer's share to 5.6 nA and the total to 1887 nA (run on the netlists of commit 041258c with rf_footer changed). Cell pull-ups and pull-downs of 0.18 um instead of 0.15 um cut the total to 544 nA on the schematic column (`--schematic`, rf_bitcell changed), which would need the cell redrawn. A run with pfet_01v8_hvt pull-ups was prepared and not run.

## Set-up

The machine needs the tools of the chip kind (ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout, the sky130A PDK under `PDK_ROOT`), Python 3 with numpy and pytest, and the project's sign-off tool, `signoff`. Then:

```
python3 -m pip install pytest numpy
make check
```

The datasheet's plots are drawn by `python3 doc/plots.py build/signoff/regfile` after a whole `make check`, which needs matplotlib (`python3 -m pip install matplotlib`).

`signoff` is a tool that this project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=ss` | Writes both patterns, sleeps, wakes and reads the whole macro at one corner and prints bits_lost, entry_bits_lost and hold_bits_lost. CORNER takes a locked corner (tt, ss_cold, ff_hot, sf_cold, fs_hot) or a process name (tt, ss, ff, sf, fs) for the locked corner of that process, and VDD= and TEMP= move the supply (1.62 to 1.98 V) and temperature (-40 to 100 C). |
| `make char DEV=nfet_01v8_lvt CORNER=ff TEMP=100` | Sweeps nfet_01v8, nfet_01v8_lvt or pfet_01v8 at L of 0.15, 0.3, 0.6 and 1.2 um and prints g_m, intrinsic gain, unity-gain frequency and drain current against V_GS, then the threshold and the region bounds (doc/sizing.rst) |
| `make layout` | Draws the read column in Magic from layout/rf_column.tcl into build/layout/ |
| `make lvs` | Extracts the drawn column and matches it against its schematic (`signoff extract signoff/column.toml rf_column`) |
| `make check` | Builds the sequencer image and its cell netlist, checks the generated netlists against their generators, draws the column, runs pytest and one `make char`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make model CORNER=ss_cold` | Runs the model bench at one corner: the block simulations of each read-access term, the timed model in Icarus with those values and the whole macro's read on transistors, and prints each term, both read accesses and their difference in percent |
| `make sequencer` | Runs the sequencer's self-checking bench around the timed model, its reset test in Icarus, and the stock OpenROAD flow on sky130hd (flow/run_flow.sh), and prints their figures |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| CLK | input | always on | Rising-edge clock, 100 MHz, duty cycle 45 to 55 %. It must keep running through the rise at s+2 of a sleep entry and may stop low only after that rise. The sleep current limit holds with CLK stopped. |
| WE, WADDR[3:0], WDATA[15:0] | input | gated | Write port, sampled at the CLK rise |
| RE, RADDR[3:0] | input | gated | Read port, sampled at the CLK rise |
| RDATA[15:0] | output | always on | Valid t_access after the CLK rise of an accepted read and held until the next read. Low from the falling edge after s+1 of a sleep entry, and after a wake or an entry turned back at s+2 until the sense instant of the first read, whose data it then takes like any read. |
| SLEEP | input | always on | Sleep request, synchronous to CLK, with the setup and hold below. Its entry needs 2.847 ns of setup at ss_cold, over the 2 ns of the plan's port table (signoff/pending). |
| RST_N | input | always on | Sequencer reset, asserted asynchronously, for power-up or while asleep only; the reset state is asleep |
| READY | output | always on | High at every CLK rise where an access is accepted |
| VREF | analog input | | Sense reference, 0.8 x VDD through 1 kOhm, decoupled on the macro by a 1.8 pF MIM capacitor. It may be switched off in sleep if it is back on at the SLEEP release; its window at each corner is in the datasheet (Reference) |
| VDD, VSS | supply | | 1.62 to 1.98 V, -40 to 100 C |

Every latched input passes an own delay cell, rf_hold_delay, of two long-channel inverters ahead of its own latch, rf_latch, and SLEEP passes two kit delay cells ahead of the sequencer, so the macro's CLK may lag the core's flip-flops by 0.5 ns and more (row hold_skew). A read and a write of the same word in one cycle return undefined data. The setup and hold below were measured outside CI on decks of each input path, with every kit cell from its extracted layout, at the latest bit of each bus, on the netlist of commit 303e184 (Input setup and hold, "Results"). They are the timed model's checks, which take the worst of the three corners. A negative hold means that the input may change before the rise. Row setup_reads runs the whole macro's reads with RADDR and RE at their checks.

| Input | Setup, ss_cold (ns) | Hold, ss_cold (ns) | Setup, sf_cold (ns) | Hold, sf_cold (ns) | Setup, ff_hot (ns) | Hold, ff_hot (ns) |
|---|---|---|---|---|---|---|
| RADDR | 2.070 | -1.817 | 2.196 | -1.706 | 1.234 | -0.975 |
| WADDR | 2.070 | -1.817 | 2.196 | -1.706 | 1.234 | -0.975 |
| WDATA | 2.056 | -1.817 | 2.181 | -1.720 | 1.234 | -0.975 |
| WE | 2.217 | -2.022 | 2.313 | -1.911 | 1.322 | -1.048 |
| RE | 2.231 | -2.022 | 2.313 | -1.911 | 1.322 | -1.048 |
| SLEEP | 2.847 | -2.162 | 2.606 | -1.920 | 1.179 | -0.973 |

## Sleep sequence

| Edge | Entry (SLEEP sampled high at s) | Wake (SLEEP sampled low at w) |
|---|---|---|
| s or w, rise | The access accepted at s runs | WEAK_ON rises |
| s, fall | READY and ACTIVE fall | |
| +1, rise | CLAMP rises | MAIN_ON rises |
| +1, fall | RDATA_EN falls | CLAMP falls, ACTIVE, READY and RDATA_EN rise |
| +2, rise | MAIN_ON and WEAK_ON fall | First access accepted |

An entry turns back when SLEEP is sampled low before it completes. Sampled low at s+1, CLAMP never rises and RDATA_EN never falls, READY and ACTIVE rise at the falling edge after s+1, and the first access is accepted at s+2. Sampled low at s+2, the footer stays closed, CLAMP falls and READY, ACTIVE and RDATA_EN rise at the falling edge after s+2, and the first access is accepted at s+3. A wake, once started, runs to its end. RDATA_EN falls one cycle after READY, so a read accepted at s is still delivered to a core that captures RDATA at s+1. An always-on clock gate stops the sequencer's clock while it sleeps with SLEEP high and while it is awake with SLEEP low, when no state of it changes, and the periphery's clock is gated by ACTIVE at the pin, so a CLK that keeps running in sleep toggles only the inputs of those two gates.

## Files

| Folder | Contents |
|---|---|
| cells/ | Own cells, one a file, hand-written: rf_bitcell, rf_precharge, rf_reference, rf_replica, rf_write_driver, rf_sense, rf_footer, rf_wordline, rf_hold_delay, rf_latch |
| netlist/ | rf_column.spice, rf16x16.spice, rf_read_path.spice (the read path of the top level, for the model's block simulations) and rf_sense_path.spice (its clock, sense chain and two rows, for the benches of one column), typed out by gen_netlist.py; rf_sequencer.spice (the d_cosim wrapper) and wire_loads.spice, hand-written; gen_sequencer.py, which synthesizes the sequencer and types out its cell netlist into build/ |
| layout/ | rf_column.tcl, the Magic script that draws the read column, and rf_column_png.py, which renders doc/rf_column.png |
| rtl/ | The sleep sequencer and its d_cosim wrapper, built into a Verilator model for ngspice |
| model/ | rf16x16_model.sv, the timed SystemVerilog model of the macro with the sequencer inside |
| flow/ | The ORFS configuration, constraints and script for the sequencer on sky130hd |
| char/ | The region characterization behind `make char`, and the read-stack and sense-pair studies of doc/sizing.rst |
| benches/ | Plain decks, the macro, model and read_setup command benches and their Python measurement code, the sequencer's testbench and reset test (tb_sequencer.sv, tb_sequencer_reset.sv, run by sequencer.py) and the model's access testbench; rf_fixture.spice, rf_fixture_lag.spice and rf_column_loads.spice are typed out by stimulus.py; crossings_*.toml, input_timing.*, sleep_split.* and power_split.* serve the runs outside CI |
| signoff/ | regfile and column configurations, copies of their locked limits, and the pending list |
| tests/ | pytest tests and the sequencer's Icarus testbench, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet and its plots (drawn by plots.py), design review, design failures, sizing, input setup and hold, crossing runs and the column layout picture |

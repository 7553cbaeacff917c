Input setup and hold
====================

RADDR, WADDR, WDATA, WE and RE each pass an own hold delay, rf_hold_delay (two long-channel inverters between minimum ones), and then enter an own latch, rf_latch, which is transparent while LCLK is low. LCLK is CLK through the always-on and2_1 that gates it with ACTIVE at the pin, the clkbuf_4 and an and2_4 with ACTIVE, and a nand2_4 gives its complement LCLK_B. WE and RE are ANDed with READY between the delay and the latch. The latched address bits drive the predecoders (inv_1, and3_2, and2_2) and the row nand3 gates that WL_EN opens, the latched enables drive the predecoders of their port (RE_Q also gates SAE), and each latched data bit drives the write driver of its column onto WBL and WBLB. SLEEP has no latch. Its hold delay is two kit clkdlybuf4s50_1, and after a buf_1 it goes straight to the sequencer's flip-flops and to the mux2i_1 enable of the sequencer's dlclkp_1 clock gate. Setup and hold are given at the macro's pins, with both the CLK and the input edge taken at 50 % of VDD.

Definitions
-----------

The reference cycle is the one that a core produces when it launches the input from a flip-flop on the edge before, so that the input is stable for the whole cycle. Setup is how long before the CLK rise the input must have changed for the cycle to match the reference cycle of the new value. Hold is how long after the CLK rise the old value must stay for the cycle to match the reference cycle of the old value. A negative hold means that the input may change before the CLK rise. A cycle matches its reference when three conditions hold between the CLK rise and the CLK fall at the pin:

- every clock-to-effect delay that the reference has (CLK at 50 % to the node at 50 %) is at most 10 % longer,
- no wordline, SAE or gated sequencer clock that stays low in the reference rises to 0.3 VDD or above,
- every captured level (latch output, written cell, sequencer flip-flop) ends the high phase at its level in the reference. For hold, a captured node that does not switch in the reference must also stay within 0.3 VDD of its rail through the high phase.

The effects and conditions of each input are:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Input
     - Criterion
   * - RADDR
     - One bit toggles while RE is high, between word 0 and word 1, 2, 4 or 8 for bits 0 to 3. The new word's RWL must rise within 110 % of its reference delay and the old word's RWL must stay under 0.3 VDD. For hold, RA_Q of the bit must also stay within 0.3 VDD of its captured level.
   * - WADDR
     - As RADDR on the write wordlines, with WE high, the criterion applying to WWL and WA_Q.
   * - WE
     - WADDR selects word 5. A rising WE must give the WWL5 pulse within 110 % of its reference delay, and a falling WE must leave every WWL under 0.3 VDD. For hold, WE_Q must stay within 0.3 VDD of its captured level.
   * - RE
     - As WE on RWL5 with RADDR at word 5, and SAE is held to the same criterion as the wordline, because an SAE pulse without a read would overwrite the word that RDATA holds.
   * - WDATA
     - The bit is written into word 5, which holds the old value. For setup, the Q of that cell in the bit's column must cross 50 % toward the new value within 110 % of its reference delay and keep it at the end of the high phase. For hold, neither the cell's Q nor the bit's WD_Q may move by 0.3 VDD toward the new value. The cell is timed rather than WBL, because the write driver follows the open latch, so WBL has no delay from CLK when the data are early.
   * - SLEEP
     - Entry: SLEEP rises while the sequencer is awake and is sampled at the third edge after reset, the first that finds it awake. The sequencer flip-flops that it switches (awake and two state bits) must switch within 110 % of their reference delays, the others must hold, and the gated sequencer clock must pulse within 110 %. Wake: SLEEP falls while the sequencer is asleep with its clock stopped. The gated clock must pulse and WEAK_ON, ASLEEP and two state bits must switch within 110 %. For hold, the gated clock must stay under 0.3 VDD and no flip-flop may move by 0.3 VDD.

Testbench
---------

The testbench is ``benches/input_timing.py``, a command bench of the outside-CI configuration ``benches/input_timing.toml``, which includes ``signoff/regfile.toml`` and so simulates the extracted column at the locked corners. For each case it types out a deck of the input path from the instance lines of ``netlist/rf16x16.spice``, so the cells, their order of pins and their grounds are those of the macro. It checks that every net of the deck is driven, and stops otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - In the deck
   * - Drive
     - The input pin is the Q of a sky130_fd_sc_hd__dfxtp_1, whose clock comes through its own clkbuf_16. CLK comes from the bench clock through a clkbuf_16, 100 MHz with 100 ps edges at the source.
   * - Clock
     - clkbuf_4, both and2_4 gates with ACTIVE and the nand2_4 of LCLK_B, all 26 input latches on LCLK and LCLK_B, the wire loads of GCLK and LCLK, the precharge and both read-enable clkbuf_2, the SAE and write-pulse delay chain, both write-enable and2b_2, the sequencer's clock gate and its enable mux2i_1.
   * - Read port
     - The tested pin's hold delay and latch, the whole read predecoder, the 16 nand3 rows, the 16 NOR2 drivers with their row wire, the extracted column 0 on all 32 wordlines, and 15 rf_bitcell loads with the 15-column wire share (rf_wire_columns) on each word that the case can select.
   * - Write port
     - The same on the write side, the write driver of column 0 on WBL0 and WBLB0 of the extracted column. A WDATA case places the column and write driver of its own bit instead of column 0. The load cells hold the value that their WBL and WBLB would write.
   * - SLEEP
     - The hold delay, the buf_1, the synthesized sequencer (``build/rtl/rf_sequencer_cells.spice``), its clock gate and enable, the always-on output buffers and the RST_N buffer. The gated clock tree carries its wire loads only.
   * - Static inputs
     - The latches of the inputs that are not timed are driven at their D by DC levels, READY, ACTIVE, MAIN_ON and WEAK_ON are high and CLAMP is low through the real output buffers, and the footer is closed on VSS_P with its wire load.

Every run has ``set num_threads=1`` in its own worker folder, with at most three workers at a time. Every kit standard cell of a deck is its layout extracted with capacitance, as in CI, and the own cells are their schematics. A run holds about 1.0 GB and took 35 to 39 s on one core on average, with nine runs sharing the eight cores of the machine. The transient uses Gear integration with a 20 ps maximum step, because a 50 ps step moved the CLK to RWL delay by 16 ps and the CLK to SAE delay by 45 ps at ss_cold. Waveforms are written with ``wrdata`` and judged in Python, so no ``meas`` result is reused.

Each case starts with its two reference runs, the new value launched at the edge before and the old value kept, and stops if the two give the same cycle. The setup search then bisects the launch time between 7.0 ns before and 0.5 ns after the capture edge, and the hold search between 2.5 ns after and 5.0 ns before it, each to 15 ps in 9 runs. Neither end is simulated, so a search whose bracket never leaves one of its ends is an error. Each figure is the measured pin offset of the passing end of its final bracket, so the true edge lies within 15 ps of it on the failing side. Because every search visits the same launch times, cases with the same edge print the same figure.

Results
-------

These figures are the datasheet's and the setup and hold checks of the timed model, which takes the worst of the three corners for each input and checks a negative hold as zero. Each is the worst of the cases of its input, over both directions and the bits that were run. They come from runs on 2026-12-28 on the netlist of commit 303e184 (``netlist/rf16x16.spice`` with SHA-1 3c5b5e1b).

.. list-table:: Setup and hold at the pins
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Input
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, sf_cold (ns)
     - Hold, sf_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
   * - RADDR
     - 2.070
     - -1.817
     - 2.196
     - -1.706
     - 1.234
     - -0.975
   * - WADDR
     - 2.070
     - -1.817
     - 2.196
     - -1.706
     - 1.234
     - -0.975
   * - WDATA
     - 2.056
     - -1.817
     - 2.181
     - -1.720
     - 1.234
     - -0.975
   * - WE
     - 2.217
     - -2.022
     - 2.313
     - -1.911
     - 1.322
     - -1.048
   * - RE
     - 2.231
     - -2.022
     - 2.313
     - -1.911
     - 1.322
     - -1.048
   * - SLEEP
     - 2.847
     - -2.162
     - 2.606
     - -1.920
     - 1.179
     - -0.973

.. list-table:: Each case
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 32

   * - Case
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, sf_cold (ns)
     - Hold, sf_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
     - Reference delays, ss_cold (ns)
   * - raddr0_rise
     - 2.070
     - -2.033
     - 2.196
     - -2.174
     - 0.983
     - -0.975
     - rwl1 1.478, sae 1.845
   * - raddr0_fall
     - 1.839
     - -1.817
     - 1.728
     - -1.706
     - 1.234
     - -1.226
     - rwl0 1.477, sae 1.845
   * - raddr1_rise
     - 2.070
     - -2.033
     - 2.196
     - -2.174
     - 0.983
     - -0.975
     - rwl2 1.478, sae 1.845
   * - raddr1_fall
     - 1.839
     - -1.817
     - 1.728
     - -1.706
     - 1.234
     - -1.226
     - rwl0 1.477, sae 1.845
   * - waddr0_rise
     - 2.070
     - -2.033
     - 2.196
     - -2.174
     - 0.983
     - -0.975
     - wwl1 1.588
   * - waddr0_fall
     - 1.839
     - -1.817
     - 1.728
     - -1.706
     - 1.234
     - -1.226
     - wwl0 1.588
   * - waddr1_rise
     - 2.055
     - -2.033
     - 2.196
     - -2.174
     - 0.983
     - -0.975
     - wwl2 1.588
   * - waddr1_fall
     - 1.839
     - -1.817
     - 1.728
     - -1.706
     - 1.234
     - -1.226
     - wwl0 1.588
   * - wdata0_rise
     - 2.055
     - -2.033
     - 2.181
     - -2.174
     - 0.983
     - -0.975
     - wwl5 1.588, xcol0.xcell5_q 1.854
   * - wdata0_fall
     - 1.824
     - -1.817
     - 1.728
     - -1.720
     - 1.234
     - -1.226
     - wwl5 1.588, xcol0.xcell5_q 1.745
   * - we_rise
     - 2.217
     - -2.194
     - 2.313
     - -2.291
     - 1.056
     - -1.048
     - wwl5 1.587
   * - we_fall
     - 2.044
     - -2.022
     - 1.933
     - -1.911
     - 1.321
     - -1.299
     - none
   * - re_rise
     - 2.231
     - -2.194
     - 2.313
     - -2.291
     - 1.071
     - -1.048
     - rwl5 1.477, sae 1.845
   * - re_fall
     - 2.044
     - -2.022
     - 1.933
     - -1.911
     - 1.321
     - -1.299
     - none
   * - sleep_entry
     - 2.847
     - -2.722
     - 2.606
     - -2.496
     - 1.179
     - -1.128
     - seq_clk 0.459, xseq.awake 1.394, xseq.state_2 1.402, xseq.state_4 1.357
   * - sleep_wake
     - 2.287
     - -2.162
     - 2.016
     - -1.920
     - 1.024
     - -0.973
     - seq_clk 0.459, asleep_s 1.339, weak_on_s 1.310, xseq.state_0 1.349, xseq.state_3 1.325

Address bits 0 and 1 drive the low predecoder (and3_2 gates with the port's enable) and bits 2 and 3 the high predecoder (and2_2 gates), which settles first, so bits 0 and 1 were the latest of each bus in earlier runs and only they were run here. They gave the same figures except WADDR bit 1 rising at ss_cold, one search step (15 ps) earlier than bit 0. Every WDATA bit has the same cells and loads in the netlist (its own hold delay, latch, write driver and instance of the extracted column, on write wordlines that are one node across the columns), so bit 0 stands for every bit.

A rising input passes rf_hold_delay more slowly than a falling one at the slow corners, so at ss_cold and sf_cold rising inputs set the setup. At ff_hot the order turns, and falling inputs need 0.25 to 0.27 ns more setup than rising ones. sf_cold is the slowest corner for every input but SLEEP, whose two kit delay cells are slowest at ss_cold. The setup and hold edges of one case lie 8 to 125 ps apart, so each input is sampled within a narrow window that sits about 2 ns before the CLK rise at the slow corners and about 1 ns before it at ff_hot. The AND with READY adds 0.07 to 0.21 ns to the setup of WE and RE over that of the address bits. SLEEP's entry needs 2.847 ns at ss_cold, over the 2 ns that the port table of the plan allows, and this stands in signoff/pending.

Reads at the model's checks
---------------------------

Bench read_setup checks the read port's checks on the whole macro in CI (row setup_reads, at ss_cold and sf_cold). It runs the program of bench read with RADDR and RE changing at the pins by the timed model's T_SETUP_RADDR and T_SETUP_RE before the CLK rise, read from ``model/rf16x16_model.sv``, while every other input keeps its flip-flop on the bench clock. Its fixture, benches/rf_fixture_setup.spice, which ``fixture_text(setup=True)`` in benches/stimulus.py types out, passes RADDR and RE through a second dfxtp_1 each, clocked by a copy of the bench clock that a pulse source delays and a clkbuf_4 drives. The second flip-flop takes its D from the first, because the vectors change D half a cycle before each bench edge, which comes before the late edge.

The setup is taken at the pins, from the input's crossing of VDD/2 to the crossing of VDD/2 by CLK at the macro, and the smallest over the bits and over the edges where the program changes the input is printed with its edge. The late clocks are set from the model's checks and the delays of the fixture at the corner (LAUNCH_NS in benches/read_setup.py), so that each input changes 0 to 50 ps earlier than its check requires, aiming at the middle. Within one run the pin edges of a bus spread by about 30 ps from edge to edge, and the smallest setup of a run moved by up to 30 ps against the late clock from run to run. A run that lands outside the window moves each late clock by its miss and runs again, at most three times in all, and the bench fails if the third run misses too. Its figures are those of the run that landed.

.. list-table:: Bench read_setup on the netlists of commit 303e184, whose circuits commit 516425f keeps
   :header-rows: 1

   * - Corner
     - Model's checks, RADDR and RE (ns)
     - RADDR setup (ns)
     - RE setup (ns)
     - Bits lost of 128
     - Read access (ns)
   * - ss_cold
     - 1.756, 1.873
     - 1.773 (edge 8)
     - 1.906 (edge 12)
     - 120
     - not timed
   * - sf_cold
     - 1.756, 1.873
     - 1.840 (edge 5)
     - 1.994 (edge 4)
     - 72
     - not timed
   * - ss_cold
     - 2.196, 2.313
     - 2.224 (edge 11)
     - 2.341 (edge 12)
     - 0
     - 3.417
   * - sf_cold
     - 2.196, 2.313
     - 2.204 (edge 11)
     - 2.347 (edge 4)
     - 0
     - 2.883

The first two rows are the checks that the model held before the inputs were timed again, the others the present ones. The rows at the old checks are each one ``signoff sim signoff/regfile.toml read_setup --corner CORNER`` in a copy of the working tree of commit 303e184 with this bench and the old model's parameters, on 2026-12-28. The runs at the present checks are those of the CI run of commit 516425f, where each landed at its first run. The run at ss_cold gave the same figures by ``signoff sim`` before it. At the old checks the macro lost 120 and 72 of the 128 bits that the program reads.

Runs
----

Each corner was run in its own copy of the working tree, the three at the same time with three workers each, with the sequencer's cell netlist in build/rtl as ``make all`` leaves it and ngspice 45:

.. code-block:: sh

   signoff sim benches/input_timing.toml input_timing_every_input --corner ss_cold
   signoff sim benches/input_timing.toml input_timing_every_input --corner sf_cold
   signoff sim benches/input_timing.toml input_timing_every_input --corner ff_hot

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - ngspice runs
     - Wall time (min)
     - Core time (min)
   * - ss_cold
     - 320
     - 75.6
     - 189.7
   * - sf_cold
     - 320
     - 81.6
     - 208.4
   * - ff_hot
     - 320
     - 74.6
     - 187.8

A netlist that changes the clock path to LCLK or WL_EN, or any cell of an input path, needs new runs. A change to the SAE chain needs RE timed again, because RE gates SAE and its criterion includes SAE, which bench ``input_timing_re`` does alone. The other benches of ``benches/input_timing.toml`` time a subset of the cases in the same way.

Not measured
------------

- Address bits 2 and 3, WDATA bits other than 0, and address changes of more than one bit at a time.
- The corners tt and fs_hot, and mismatch.
- The loads that the deck leaves out: the other 15 columns' cells on the words that a case cannot select, their precharge devices on PCH_B and their sense latches on SAE (SAE is loaded by column 0 alone, so its delay is short), the periphery's share of the VSS_P current, and in the SLEEP deck the gated domain behind GCLK and LCLK and the loads of the sequencer's output buffers. Bench read_setup checks the read port on the whole macro. The write port and SLEEP have no such check at their setups.
- A wrong wordline pulse at the falling edge, when a held value reaches the opening latches while WL_EN falls. The window ends at the CLK fall at the pin, so this race is not part of setup or hold.
- RST_N, which is asynchronous.

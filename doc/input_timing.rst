Input setup and hold
====================

The runs of this document were made on netlists whose inputs passed three kit delay cells and a dlxtn_1 latch, with every standard cell simulated from the kit's SPICE, without junctions or wiring. The inputs now pass an own delay cell (rf_hold_delay) and an own latch (rf_latch), and the standard cells are simulated from their extracted layout, so the figures below describe the earlier input stage and have not been measured again. The testbench and its definitions apply to the present netlists as they are.

On those netlists RADDR, WADDR, WDATA, WE and RE passed the three kit delay cells of the hold delay (clkdlybuf4s50_1, dlygate4sd3_1, clkdlybuf4s50_1) and then entered a sky130_fd_sc_hd__dlxtn_1 latch that was transparent while LCLK was low, where LCLK is CLK through the always-on and2_1 that gates it with ACTIVE at the pin, the clkbuf_4 and an and2_4 with ACTIVE. WE and RE are ANDed with READY between the delay and the latch. The latched address bits drive the predecoders (inv_1, and3_2, and2_2) and the row nand3 gates that WL_EN opens, the latched enables drive the predecoders of their port (RE_Q also gates SAE), and each latched data bit drives the write driver of its column onto WBL and WBLB. SLEEP has no latch, and its hold delay is two clkdlybuf4s50_1 without the dlygate4sd3_1. After that delay and a buf_1 it goes straight to the sequencer's flip-flops and to the NAND2 enable of the sequencer's dlclkp_1 clock gate. Setup and hold are given at the macro's pins, with both the CLK and the input edge taken at 50 % of VDD.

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
     - clkbuf_4 and both and2_4 gates with ACTIVE, all 26 input latches on LCLK, the wire loads of GCLK and LCLK, the precharge and both read-enable clkbuf_2, the SAE and write-pulse delay chain, both write-enable and2b_2, the sequencer's clock gate and its enable NAND2.
   * - Read port
     - The tested pin's hold delay and latch, the whole read predecoder, the 16 nand3 rows, the 16 NOR2 drivers with their row wire, the extracted column 0 on all 32 wordlines, and 15 rf_bitcell loads with the 15-column wire share (rf_wire_columns) on each word that the case can select.
   * - Write port
     - The same on the write side, the write driver of column 0 on WBL0 and WBLB0 of the extracted column. A WDATA case places the column and write driver of its own bit instead of column 0. The load cells hold the value that their WBL and WBLB would write.
   * - SLEEP
     - The hold delay, the buf_1, the synthesized sequencer (``build/rtl/rf_sequencer_cells.spice``), its clock gate and enable, the always-on output buffers and the RST_N buffer. The gated clock tree carries its wire loads only.
   * - Static inputs
     - The latches of the inputs that are not timed are driven at their D by DC levels, READY, ACTIVE, MAIN_ON and WEAK_ON are high and CLAMP is low through the real output buffers, and the footer is closed on VSS_P with its wire load.

Every run has ``set num_threads=1`` in its own worker folder, with at most three workers at a time. A run holds about 1.0 GB and takes 14 to 25 s (8 to 9 s for SLEEP) on one core. The transient uses Gear integration with a 20 ps maximum step, because a 50 ps step moved the CLK to RWL delay by 16 ps and the CLK to SAE delay by 45 ps at ss_cold. Waveforms are written with ``wrdata`` and judged in Python, so no ``meas`` result is reused.

Each case starts with its two reference runs, the new value launched at the edge before and the old value kept, and stops if the two give the same cycle. The setup search then bisects the launch time between 7.0 ns before and 0.5 ns after the capture edge, and the hold search between 2.5 ns after and 5.0 ns before it, each to 15 ps in 9 runs. Neither end is simulated, so a search whose bracket never leaves one of its ends is an error. Each figure is the measured pin offset of the passing end of its final bracket, so the true edge lies within 15 ps of it on the failing side. Because every search visits the same launch times, cases with the same edge print the same figure.

Results
-------

These are the figures for the datasheet and for the setup and hold checks of the timed model. Each is the worst of the cases of its input, over every address bit, WDATA bits 0, 8 and 15 and both directions. They come from runs on three netlists:

- SLEEP, WADDR bits 1 to 3, RADDR bits 2 and 3 and WDATA bits 0, 8 and 15 were run on 2026-12-26 on the netlist of commit 569d255 (``netlist/rf16x16.spice`` with SHA-1 c0eed8ce), in which SLEEP's hold delay has two cells.
- WADDR bit 0 and WE were run on 2026-12-26 on the netlist of commit b2c030b (SHA-1 69eb6dc9, unchanged up to commit 04aaa0f), in which SLEEP still had three cells. The decks of these cases are the same line for line on both netlists, and WDATA bit 0, which was run on both, gave the same figures.
- RADDR bits 0 and 1 and RE were run again on 2026-12-26 on the netlist of commit 59dee1a (SHA-1 20d1d370), after SAE moved to the replica read row, which changes the decks of the read port (``input_timing_raddr`` and ``input_timing_re``). RADDR bits 2 and 3 were not run again, and on the earlier netlist they needed 0.014 and 0.044 ns less setup than bit 0 at ss_cold. The write port and SLEEP were not run on this netlist either. Their decks now carry the new sense chain as a load on GCLK, so their figures are from the two earlier netlists.

.. list-table:: Setup and hold at the pins
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
   * - RADDR
     - 1.320
     - -0.829
     - 0.685
     - -0.508
   * - WADDR
     - 1.276
     - -0.829
     - 0.670
     - -0.508
   * - WDATA
     - 1.100
     - -0.829
     - 0.597
     - -0.508
   * - WE
     - 1.364
     - -0.976
     - 0.699
     - -0.567
   * - RE
     - 1.554
     - -0.976
     - 0.802
     - -0.567
   * - SLEEP
     - 1.613
     - -1.342
     - 0.706
     - -0.604

.. list-table:: Each case, with the netlist it was run on
   :header-rows: 1
   :widths: 14 9 9 9 9 38 12

   * - Case
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
     - Reference delays, ss_cold (ns)
     - Netlist
   * - raddr0_rise
     - 1.320
     - -1.077
     - 0.685
     - -0.589
     - rwl1 1.139, sae 1.437
     - 59dee1a
   * - raddr0_fall
     - 0.984
     - -0.829
     - 0.604
     - -0.508
     - rwl0 1.138, sae 1.437
     - 59dee1a
   * - raddr1_rise
     - 1.305
     - -1.077
     - 0.685
     - -0.589
     - rwl2 1.139, sae 1.437
     - 59dee1a
   * - raddr1_fall
     - 0.984
     - -0.829
     - 0.589
     - -0.508
     - rwl0 1.138, sae 1.437
     - 59dee1a
   * - raddr2_rise
     - 1.320
     - -1.077
     - 0.685
     - -0.589
     - rwl4 1.119, sae 1.749
     - 569d255
   * - raddr2_fall
     - 0.969
     - -0.829
     - 0.589
     - -0.508
     - rwl0 1.117, sae 1.749
     - 569d255
   * - raddr3_rise
     - 1.290
     - -1.077
     - 0.685
     - -0.589
     - rwl8 1.118, sae 1.749
     - 569d255
   * - raddr3_fall
     - 0.954
     - -0.829
     - 0.589
     - -0.508
     - rwl0 1.116, sae 1.749
     - 569d255
   * - waddr0_rise
     - 1.276
     - -1.077
     - 0.670
     - -0.589
     - wwl1 1.214
     - b2c030b
   * - waddr0_fall
     - 0.940
     - -0.829
     - 0.575
     - -0.508
     - wwl0 1.214
     - b2c030b
   * - waddr1_rise
     - 1.276
     - -1.077
     - 0.670
     - -0.589
     - wwl2 1.214
     - 569d255
   * - waddr1_fall
     - 0.925
     - -0.829
     - 0.575
     - -0.508
     - wwl0 1.214
     - 569d255
   * - waddr2_rise
     - 1.246
     - -1.077
     - 0.655
     - -0.589
     - wwl4 1.216
     - 569d255
   * - waddr2_fall
     - 0.896
     - -0.829
     - 0.560
     - -0.508
     - wwl0 1.216
     - 569d255
   * - waddr3_rise
     - 1.232
     - -1.077
     - 0.655
     - -0.589
     - wwl8 1.216
     - 569d255
   * - waddr3_fall
     - 0.896
     - -0.829
     - 0.560
     - -0.508
     - wwl0 1.215
     - 569d255
   * - wdata0_rise
     - 1.100
     - -1.077
     - 0.597
     - -0.589
     - wwl5 1.214, xcol0.xcell5_q 1.480
     - 569d255
   * - wdata0_fall
     - 0.852
     - -0.829
     - 0.531
     - -0.508
     - wwl5 1.214, xcol0.xcell5_q 1.371
     - 569d255
   * - wdata8_rise
     - 1.100
     - -1.077
     - 0.597
     - -0.589
     - wwl5 1.214, xcol8.xcell5_q 1.480
     - 569d255
   * - wdata8_fall
     - 0.852
     - -0.829
     - 0.531
     - -0.508
     - wwl5 1.214, xcol8.xcell5_q 1.371
     - 569d255
   * - wdata15_rise
     - 1.100
     - -1.077
     - 0.597
     - -0.589
     - wwl5 1.214, xcol15.xcell5_q 1.480
     - 569d255
   * - wdata15_fall
     - 0.852
     - -0.829
     - 0.531
     - -0.508
     - wwl5 1.214, xcol15.xcell5_q 1.371
     - 569d255
   * - we_rise
     - 1.364
     - -1.195
     - 0.699
     - -0.647
     - wwl5 1.213
     - b2c030b
   * - we_fall
     - 0.998
     - -0.976
     - 0.590
     - -0.567
     - none
     - b2c030b
   * - re_rise
     - 1.554
     - -1.195
     - 0.802
     - -0.648
     - rwl5 1.139, sae 1.438
     - 59dee1a
   * - re_fall
     - 1.057
     - -0.976
     - 0.604
     - -0.567
     - none
     - 59dee1a
   * - sleep_entry
     - 1.613
     - -1.429
     - 0.685
     - -0.604
     - seq_clk 0.313, xseq.awake 0.783, xseq.state_2 0.789, xseq.state_4 0.792
     - 569d255
   * - sleep_wake
     - 1.408
     - -1.342
     - 0.706
     - -0.669
     - seq_clk 0.313, asleep_s 0.776, weak_on_s 0.767, xseq.state_0 0.785, xseq.state_3 0.775
     - 569d255

The latest bit of each bus was found from these cases. Address bits 0 and 1 drive the low predecoder (and3_2 gates with the port's enable) and bits 2 and 3 the high predecoder (and2_2 gates), so bits 2 and 3 settle first and need up to 0.044 ns less setup at ss_cold. Bits 0 and 1 reach different inputs of the same and3_2 gates and need the same setup on the search grid, except RADDR at ff_hot, where bit 0 needs one step (0.015 ns) more. Bit 0 is therefore the latest of RADDR, and bits 0 and 1 tie for WADDR, whose figure covers both. Hold is the same for every bit of a port.

Every WDATA bit has the same cells and loads in the netlist: its own three delay cells, a dlxtn_1 on the common LCLK, its own rf_write_driver and its own instance of the extracted column, on write wordlines that are one node across all 16 columns, because the extraction is capacitance only and the wire loads are lumped. The decks of two bits therefore differ only in their net names, and bits 0, 8 and 15 gave the same figures to 0.1 ps, so no bit is later than another. Once the array is drawn with its wordline resistance, the column farthest from the wordline drivers will be the latest and needs its own case.

SLEEP's hold delay lost its dlygate4sd3_1 between the two netlists. That took 0.278 ns off its setup at ss_cold (1.891 ns with three cells) and 0.279 ns at ff_hot (0.985 ns), and its hold moved from -1.679 to -1.342 ns at ss_cold and from -0.882 to -0.604 ns at ff_hot. Row hold_skew still loses no bit at ff_hot and fs_hot on the new netlist. SLEEP's setup at ss_cold remains above the 1 ns of the plan's port table.

A falling input passes the delay cells faster than a rising one, so rising inputs set the setup and falling inputs set the hold. SLEEP at ff_hot is the exception, where the wake needs 0.021 ns more setup than the entry and the entry sets the hold. The AND with READY delays WE and RE by about 0.1 ns at ss_cold, which adds to their setup and takes from their hold.

Read port at sf_cold
--------------------

Bench read_setup, which runs the program of bench read with RADDR and RE changing at their ss_cold setup before the CLK rise, lost 72 bits at sf_cold (Crossing runs, "Reads at the setup limit"). A rising input takes longer through the hold delay at sf_cold than at ss_cold, and its latch missed the rise of LCLK. The read port was therefore timed at sf_cold on the netlist of commit 3c2cb1e, with ``signoff sim benches/input_timing.toml input_timing_raddr --corner sf_cold`` (RADDR bits 0 and 1, 80 runs, 61.7 CPU-minutes) and ``input_timing_re`` (40 runs, 30.3 CPU-minutes). The write port and SLEEP were not timed at sf_cold.

.. list-table:: Read port at sf_cold
   :header-rows: 1

   * - Case
     - Setup (ns)
     - Hold (ns)
   * - raddr0_rise
     - 1.756
     - -1.514
   * - raddr0_fall
     - 1.238
     - -1.113
   * - raddr1_rise
     - 1.712
     - -1.514
   * - raddr1_fall
     - 1.223
     - -1.113
   * - re_rise
     - 1.873
     - -1.602
   * - re_fall
     - 1.355
     - -1.244

RADDR needs 1.756 ns and RE 1.873 ns of setup at sf_cold, 0.436 and 0.319 ns more than at ss_cold, and bit 0 is again the latest of RADDR. The datasheet gives these figures in a column of their own, and the timed model checks the worst of the three corners.

Earlier run on commit 7e1f68e
-----------------------------


This run timed every address bit, on the netlist of commit 7e1f68e, before CLK was gated with ACTIVE at the pin. That gate delays LCLK and WL_EN, so these figures no longer hold for the macro. They showed that the four address bits of a port differ by at most 0.06 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
   * - RADDR
     - 1.449
     - -0.929
     - 0.756
     - -0.565
   * - WADDR
     - 1.390
     - -0.929
     - 0.727
     - -0.565
   * - WDATA
     - 1.214
     - -0.929
     - 0.668
     - -0.565
   * - WE
     - 1.478
     - -1.091
     - 0.771
     - -0.624
   * - RE
     - 1.581
     - -1.091
     - 0.815
     - -0.624
   * - SLEEP
     - 1.742
     - -1.530
     - 0.910
     - -0.821

The figure of each case, with the clock-to-effect delays of its reference cycle with the new value, is below. Rise and fall name the direction of the input.

.. list-table::
   :header-rows: 1
   :widths: 11 8 8 8 8 22 22 13

   * - Case
     - Setup, ss_cold (ns)
     - Hold, ss_cold (ns)
     - Setup, ff_hot (ns)
     - Hold, ff_hot (ns)
     - Reference delays, ss_cold (ns)
     - Reference delays, ff_hot (ns)
     - Bench
   * - RADDR0, rise
     - 1.449
     - -1.192
     - 0.756
     - -0.646
     - RWL1 1.01, SAE 1.64
     - RWL1 0.51, SAE 0.94
     - ``input_timing``
   * - RADDR0, fall
     - 1.128
     - -0.929
     - 0.675
     - -0.565
     - RWL0 1.01, SAE 1.64
     - RWL0 0.51, SAE 0.94
     - ``input_timing``
   * - RADDR1, rise
     - 1.449
     - -1.192
     - 0.756
     - -0.646
     - RWL2 1.01, SAE 1.64
     - RWL2 0.51, SAE 0.94
     - ``input_timing_odd``
   * - RADDR1, fall
     - 1.128
     - -0.929
     - 0.661
     - -0.565
     - RWL0 1.01, SAE 1.64
     - RWL0 0.51, SAE 0.94
     - ``input_timing_odd``
   * - RADDR2, rise
     - 1.434
     - -1.192
     - 0.741
     - -0.646
     - RWL4 1.01, SAE 1.64
     - RWL4 0.51, SAE 0.94
     - ``input_timing``
   * - RADDR2, fall
     - 1.084
     - -0.929
     - 0.646
     - -0.565
     - RWL0 1.01, SAE 1.64
     - RWL0 0.51, SAE 0.94
     - ``input_timing``
   * - RADDR3, rise
     - 1.420
     - -1.192
     - 0.741
     - -0.646
     - RWL8 1.01, SAE 1.64
     - RWL8 0.51, SAE 0.94
     - ``input_timing_odd``
   * - RADDR3, fall
     - 1.069
     - -0.929
     - 0.646
     - -0.565
     - RWL0 1.01, SAE 1.64
     - RWL0 0.51, SAE 0.94
     - ``input_timing_odd``
   * - WADDR0, rise
     - 1.390
     - -1.192
     - 0.727
     - -0.646
     - WWL1 1.11
     - WWL1 0.55
     - ``input_timing``
   * - WADDR0, fall
     - 1.054
     - -0.929
     - 0.631
     - -0.565
     - WWL0 1.11
     - WWL0 0.55
     - ``input_timing``
   * - WADDR1, rise
     - 1.390
     - -1.192
     - 0.727
     - -0.646
     - WWL2 1.11
     - WWL2 0.55
     - ``input_timing_odd``
   * - WADDR1, fall
     - 1.040
     - -0.929
     - 0.631
     - -0.565
     - WWL0 1.11
     - WWL0 0.55
     - ``input_timing_odd``
   * - WADDR2, rise
     - 1.361
     - -1.192
     - 0.712
     - -0.646
     - WWL4 1.11
     - WWL4 0.56
     - ``input_timing``
   * - WADDR2, fall
     - 1.025
     - -0.929
     - 0.617
     - -0.565
     - WWL0 1.11
     - WWL0 0.56
     - ``input_timing``
   * - WADDR3, rise
     - 1.346
     - -1.192
     - 0.712
     - -0.646
     - WWL8 1.11
     - WWL8 0.56
     - ``input_timing_odd``
   * - WADDR3, fall
     - 1.010
     - -0.929
     - 0.617
     - -0.565
     - WWL0 1.11
     - WWL0 0.56
     - ``input_timing_odd``
   * - WDATA0, rise
     - 1.214
     - -1.192
     - 0.668
     - -0.646
     - WWL5 1.11, cell Q 1.37
     - WWL5 0.55, cell Q 0.67
     - ``input_timing``
   * - WDATA0, fall
     - 0.952
     - -0.929
     - 0.573
     - -0.565
     - WWL5 1.11, cell Q 1.26
     - WWL5 0.55, cell Q 0.62
     - ``input_timing``
   * - WE, rise
     - 1.478
     - -1.309
     - 0.771
     - -0.690
     - WWL5 1.11
     - WWL5 0.55
     - ``input_timing``
   * - WE, fall
     - 1.113
     - -1.091
     - 0.631
     - -0.624
     - none
     - none
     - ``input_timing``
   * - RE, rise
     - 1.581
     - -1.309
     - 0.815
     - -0.690
     - RWL5 1.01, SAE 1.64
     - RWL5 0.51, SAE 0.94
     - ``input_timing``
   * - RE, fall
     - 1.142
     - -1.091
     - 0.646
     - -0.624
     - none
     - none
     - ``input_timing``
   * - SLEEP, entry
     - 1.742
     - -1.558
     - 0.888
     - -0.821
     - SEQ_CLK 0.46, awake 0.93, state_2 0.93, state_4 0.93
     - SEQ_CLK 0.26, awake 0.43, state_2 0.43, state_4 0.46
     - ``input_timing``
   * - SLEEP, wake
     - 1.582
     - -1.530
     - 0.910
     - -0.887
     - SEQ_CLK 0.45, ASLEEP_S 0.92, WEAK_ON_S 0.91, state_0 0.92, state_3 0.92
     - SEQ_CLK 0.25, ASLEEP_S 0.44, WEAK_ON_S 0.44, state_0 0.44, state_3 0.44
     - ``input_timing``

A falling input passes the delay cells faster than a rising one, so it needs 0.26 to 0.44 ns less setup and 0.22 to 0.26 ns more hold at ss_cold, and 0.08 to 0.17 ns less setup and 0.07 to 0.08 ns more hold at ff_hot. The AND with READY delays WE and RE by about 0.1 ns at ss_cold, which adds to their setup and takes from their hold. The setup and hold edges of one case bound an aperture in which neither value gives its reference cycle. It ranges from about 0.02 ns for WDATA to 0.27 ns for a rising RE at ss_cold (0.13 ns at ff_hot), and it is widest where a late new value lets the wordline or SAE of the old value pulse. At ss_cold the delay from an address pin to its latch output through the hold delay and the open latch is 1.99 ns (rising).

Runs
----

The runs on the netlist of commit 569d255 were made on 2026-12-26, one at a time, with the sequencer's cell netlist in build/rtl as ``make all`` leaves it, ngspice 45 and at most three workers. Each bench of ``benches/input_timing.toml`` was run at one corner per command:

.. code-block:: sh

   signoff sim benches/input_timing.toml input_timing_sleep --corner ss_cold
   signoff sim benches/input_timing.toml input_timing_sleep --corner ff_hot
   signoff sim benches/input_timing.toml input_timing_other_bits --corner ss_cold
   signoff sim benches/input_timing.toml input_timing_other_bits --corner ff_hot
   signoff sim benches/input_timing.toml input_timing_data_bits --corner ss_cold
   signoff sim benches/input_timing.toml input_timing_data_bits --corner ff_hot

The runs on the netlist of commit b2c030b were made on 2026-12-26 with the bench ``input_timing`` (``--bits 0``, every input), both corners at the same time:

.. code-block:: sh

   signoff sim benches/input_timing.toml input_timing --corner ss_cold
   signoff sim benches/input_timing.toml input_timing --corner ff_hot

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 22 22

   * - Run
     - Netlist
     - ngspice runs
     - Wall time (min)
     - Core time (min)
   * - ``input_timing_sleep``, ss_cold
     - 569d255
     - 40
     - 3.5
     - 6.0
   * - ``input_timing_sleep``, ff_hot
     - 569d255
     - 40
     - 3.2
     - 5.3
   * - ``input_timing_other_bits``, ss_cold
     - 569d255
     - 240
     - 31.1
     - 91.9
   * - ``input_timing_other_bits``, ff_hot
     - 569d255
     - 240
     - 28.4
     - 79.4
   * - ``input_timing_data_bits``, ss_cold
     - 569d255
     - 120
     - 12.7
     - 36.4
   * - ``input_timing_data_bits``, ff_hot
     - 569d255
     - 120
     - 12.0
     - 35.7
   * - ``input_timing``, ss_cold
     - b2c030b
     - 240
     - 28.3
     - 76.0
   * - ``input_timing``, ff_hot
     - b2c030b
     - 240
     - 26.7
     - 69.1

A netlist that changes the clock path to LCLK or WL_EN, or any cell of an input path, needs new runs. A change to the SAE chain needs RE timed again, because RE gates SAE and its criterion includes SAE, which bench ``input_timing_re`` does alone (``--corner ss_cold``, then ``--corner ff_hot``). The RADDR cases check SAE too, although RADDR does not reach it.

The deck of case sleep_entry with the old value kept was also run once outside the bench, with its header set to ss, 1.62 V and -40 C and with the model check of ngspice on, which the bench turns off. With the two cells of commit 569d255 it ran to its end. With the three cells of commit b2c030b it stopped in the model check of the dlygate4sd3_1's pfet_01v8_hvt (Dsub and Pclm out of range).

The earlier run on commit 7e1f68e, on 2026-12-25, timed bits 0 and 2 of both address ports and every other input with ``--bits 0,2``, then bits 1 and 3 with a second bench, then named ``input_timing_odd`` with ``--bits 1,3``, on a copy of that commit's netlist:

.. code-block:: sh

   git show 7e1f68e:netlist/rf16x16.spice > build/input_timing/rf16x16_7e1f68e.spice
   INPUT_TIMING_MACRO=build/input_timing/rf16x16_7e1f68e.spice \
       signoff sim benches/input_timing.toml input_timing_odd --corner ss_cold

It took 960 ngspice runs and at most 286 core-minutes over both corners.

Not measured
------------

- WDATA bits other than 0, 8 and 15, which have the same cells and loads (Results), and address changes of more than one bit at a time.
- The corners tt and fs_hot, sf_cold for the write port and SLEEP, and mismatch.
- The loads that the deck leaves out: the other 15 columns' cells on the words that a case cannot select, their precharge devices on PCH_B and their sense latches on SAE (SAE is loaded by column 0 alone, so its delay is short), the periphery's share of the VSS_P current, and in the SLEEP deck the gated domain behind GCLK and LCLK and the loads of the sequencer's output buffers.
- A wrong wordline pulse at the falling edge, when a held value reaches the opening latches while WL_EN falls. The window ends at the CLK fall at the pin, so this race is not part of setup or hold.
- RST_N, which is asynchronous.

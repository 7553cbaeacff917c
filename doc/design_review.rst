Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and again later from the plan and the specification alone. Each finding below was worked through as a concrete case. The last column names the bench, row or test that exercises it in this project; where that part is not built yet, the case is on the pending list.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. A gated wordline driver's nfet, gate high and source on VSS_P, meets a clamp holding its drain at VSS, so the clamps tie VSS_P to VSS in sleep.
     - serious
     - The last wordline stage is the always-on NOR2 of WL_B and CLAMP (rf_wordline). Its CLAMP nfet is the clamp and the gated logic only drives gates.
     - Bench sleep prints VSS_P at the settled sleep point (sleep_vssp_v), which must sit well above VSS. Bench sleep_clocked runs the sleep case with CLK running.
   * - R2. SLEEP released just after edge w-1 waits 9.3 ns for w, and a first read at w+3 needs 42 ns.
     - serious
     - MAIN_ON at w+1, clamps released with ACTIVE and READY at the falling edge after w+1, first access at w+2.
     - Row wake_time (bench wake releases SLEEP from a flip-flop just after edge w-1).
   * - R3. An access captured while READY is low runs after the wake and writes a word the core never meant to write.
     - serious
     - WE and RE are ANDed with READY ahead of their latches. READY changes only at falling edges, while those latches are open.
     - Bench macro offers writes to two live words at w and w+1, with READY low, and reads both words back into bits_lost.
   * - R4. Sleep-point nodesets typed from the expected pattern compare the pattern with itself, so a word lost on entry still reads back right.
     - serious
     - The wake phase starts from an operating point whose nodesets are the storage voltages at the end of the entry transient. The log is checked for ngspice's transient fallback.
     - Rows function_typical and function_corners. Bench macro also prints entry_bits_lost, the cell-by-cell count at the end of the entry.
   * - R5. With flip-flops at the clock edge, the kit's delays add up to 4.2 ns of read access before any VSS_P bounce.
     - serious
     - Low-transparent input latches let the decoders settle before the rise, WL_EN is buffered per eight rows, and the wordline is a nand3 and a NOR2.
     - Row read_access, and row model_agreement, whose bench prints the delay of every stage of the read path at each corner.
   * - R6. The SAE chain speeds up more than the read stack from ss_cold to ff_hot, so a window sized at ss_cold leaves read-0 short at ff_hot.
     - serious
     - VREF at 0.8 x VDD, the SAE window sized by read-0 at ff_hot, with ss_cold access checked after.
     - Rows read_margin and function_corners.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7. With ACTIVE falling at the rise of s, the write accepted at s never gets its wordline.
     - minor
     - ACTIVE falls at the falling edge after s and CLAMP rises at s+1.
     - Bench macro writes a word at edge s and reads it after the wake. Row sequencer_bench checks every output of the sequencer after every edge of the entry, its turn-backs and the wake.
   * - R8. A sequencer clock taken from the gated domain stops in sleep.
     - minor
     - CLK and SLEEP reach the sequencer through always-on buffers.
     - Bench wake, whose sequencer clock stays live while VSS_P sits at its settled level.
   * - R9. ngspice's gmin adds about 7 nA of false leakage, and d_cosim draws no current for the sequencer.
     - minor
     - Bench sleep sets gmin to 1e-15 and simulates the synthesized sequencer at transistor level.
     - Row sleep_current.
   * - R10. Minimum cells leak about 1 uA at ff_hot against the 2 uA stretch row.
     - minor
     - Longer cell devices and a narrower footer are to be tried. The row is a stretch row and is printed as it stands.
     - Row sleep_current_hot, met at 1904.7 nA in the CI run of commit 17c71d1 with the minimum cells and the 200 um footer.
   * - R11. Active power was under-budgeted.
     - minor
     - Budget rewritten. Bench power alternates checkerboard and inverse so that every WBL and half the RBLs toggle.
     - Row active_power.
   * - R12. Faults that rerun whole-macro rows at every corner cost 75 core-minutes.
     - minor
     - Circuit faults aim at read_access, the margin bench is one column with a secant search, and long benches set minutes.
     - The CI log's total time, recorded in the README. Both circuit faults (read_enable_late, replica_late_enable) rerun read_access at ss_cold alone.
   * - R13. The SR latches lose their state in sleep, and RST_N asserted while awake breaks the clamp-first order.
     - minor
     - RDATA is low while READY is low and undefined until the first read after a wake. RST_N is for power-up and sleep only.
     - The port table of the README and the datasheet. Row sequencer_reset asserts RST_N in every state of the sequencer, and row sequencer_bench checks that RDATA is low while RDATA_EN is low and unknown after a wake until the first read.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. A read accepted at the entry edge s has its RDATA forced low by the isolation at the falling edge after s, before the core captures it at s+1.
     - serious
     - The isolation has its own sequencer output, RDATA_EN, which falls at the falling edge after s+1. The footer still opens at s+2.
     - Bench macro reads a word at edge s and samples RDATA just before s+1. That read is one of the 768 bits of bits_lost.
   * - S2. SAE fired in every cycle, so an idle or write-only cycle after a read overwrote the held RDATA with all ones.
     - serious
     - SAE is the AND of GCLK, the delayed GCLK and the latched, accepted RE, so the sense latches stay in reset in cycles without a read.
     - Bench macro follows a read with an idle and a write-only cycle and counts RDATA against the held word (hold_bits_lost, row rdata_hold of the project's configuration).
   * - S3. A core that stops CLK when READY falls leaves the footer closed and the clamps off for the whole sleep.
     - serious
     - CLK must keep running through the rise at s+2 and may stop low only after it. The README's port table says so.
     - Bench macro stops CLK low right after the rise at s+2 and takes the sleep point from there.

Review of the first landing
---------------------------

The netlists, benches and waveforms of the first landing were read again, and the changed plan (entry turn-back, the sequencer's clock gate, the hold allowance, the power program and the CPU budget) was reviewed from the requirements and the plan alone. Each case below was worked from the kit's Liberty, the CI logs or an Icarus run of the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. SLEEP high for one sampled edge s and then low still runs the whole entry, so the first access is accepted at s+5, about 52 ns after the release at ss_cold.
     - serious
     - An entry turns back when SLEEP is sampled low before it completes. At s+1 CLAMP and RDATA_EN never move, and at s+2 the footer stays closed while CLAMP falls and RDATA_EN rises with READY.
     - tests/test_sequencer.py runs an Icarus table of every output at every edge for entries of one, two, three and six edges, and fails on the old sequencer. Bench wake withdraws two entries after one and two edges at ss_cold (row wake_abort).
   * - T2. The next value reaches an input latch about 0.46 ns after CLK at ff 100 C and the latch closes about 0.20 ns after it, so 0.26 ns of macro clock lag takes the next cycle's inputs.
     - serious
     - Every latched input passes a clkdlybuf4s50_1, a dlygate4sd3_1 and a second clkdlybuf4s50_1 (about 1.1 ns at ff 100 C) ahead of its latch, and SLEEP the two clkdlybuf4s50_1 (W8). The latch and periphery clocks branch off ahead of the sequencer's clock gate.
     - Bench hold_skew drives the macro clock through two kit delay cells behind the bench flip-flops, checks that the lag is at least 0.5 ns and counts the bits lost at ff_hot and fs_hot (row hold_skew). Row read_access at ss_cold.
   * - T3. The power program wrote 0xAAAA in every cycle and read a word that no longer changed, so neither WBL nor RDATA toggled in the window, and d_cosim drew no current for the sequencer.
     - serious
     - Three words are written round-robin with a word and its complement in turn, and every cycle reads the word written before it. The power and sleep benches simulate the synthesized sequencer at transistor level.
     - tests/test_programs.py counts the toggles of the window and fails on the first landing's program. Bench power checks every read of its program (row active_power).
   * - T4. The macro bench's sleep point at gmin 1e-12 left VSS_P at 1.14 V at tt against 1.41 V at 1e-15, so wakes started from less charge than the settled state holds, and the wake peak was read on one supply alone.
     - serious
     - Every sleep point of the clock-stopped and wake benches (the macro's wake phase, wake and sleep) is taken with gmin 1e-15. Bench sleep_clocked keeps the default gmin, whose few nanoamperes are lost in its microamperes. VSS_P is printed at the start of every wake, and the footer's own peak current from its device currents beside the supply peak.
     - Benches macro (sleep_vssp_v), wake (sleep_vssp_v, footer_peak_ma) and sleep. The run at 1e-16 is recorded in the crossing runs.
   * - T5. With CLK running in sleep the sequencer's flip-flops draw about 32 uA, which d_cosim hides.
     - serious
     - The sleep current limit is stated with CLK stopped. An always-on dlclkp_1 enabled by NAND2(ASLEEP, SLEEP) stops the sequencer's clock while it sleeps with SLEEP high.
     - Bench sleep_clocked at tt (stretch row sleep_clocked).
   * - T6. At ff, 100 C and 1.62 V SAE rises at 3.07 ns, after the margin deck's 3 ns window, so every sample fails in ngspice.
     - minor
     - The first transient of a sample runs over the whole high phase and later ones stop 400 ps after the SAE instant that it found. The search stops with its own message when SAE never rises.
     - The crossing run of bench margin at ff_hot and 1.62 V.
   * - T7. ``make sim CORNER=ss`` stopped with "unknown corner 'ss'".
     - minor
     - Process names select the locked corner of that process, and VDD= and TEMP= pass through signoff sim --at with their ranges checked.
     - tests/test_sim_args.py runs ``make corner`` for every process and corner name, a wrong name and out-of-range supplies and temperatures.
   * - U1. SLEEP had no hold allowance, so a late SLEEP could pass a runt pulse through the new clock gate, and a sequencer that sees SLEEP an edge early refuses the access offered with it.
     - serious
     - SLEEP passes two clkdlybuf4s50_1 before the sequencer and the gate's enable, one cell fewer than the latched inputs (W8).
     - Bench hold_skew offers a read and a write with SLEEP at s and reads both back (row hold_skew).
   * - U2. A clock gate ahead of the latch clock would add about 0.10 ns to every hold path.
     - serious
     - The dlclkp_1 sits on the sequencer's clock alone.
     - Row hold_skew.
   * - U3. The plan's own figures put CI over its budget.
     - serious
     - Phase one of the macro bench writes each word while it reads the word written before it (42 cycles instead of 58), the sleep transient is short, and the margin search takes its first bracket end from the nominal run.
     - The CPU time of the CI run, recorded in the README.
   * - U4. After a turn-back at s+2 RDATA_EN never rose again, so every later read returned 0x0000.
     - serious
     - A turn-back at s+2 raises RDATA_EN with READY.
     - tests/test_sequencer.py (the two-edge entry). Bench wake reads a word after the turn-back at s+2 (row wake_abort).
   * - U5. Two alternating words cannot make every write flip its word and every RDATA bit toggle.
     - minor
     - Three words are written round-robin.
     - tests/test_programs.py.
   * - U6. The extracted column would have kept its estimated wire loads as well.
     - minor
     - The column's RBL, WBL and WBLB and its 4.4 um of every wordline and of PCH_B, SAE and VREF left the estimates. Benches that simulate one column carry the other 15 columns' share in rf_column_loads.
     - Every bench of the macro simulates the extracted column. Row column_function of the column's own configuration.

Review of the clock gate at the pin
-----------------------------------

The change that gates CLK with ACTIVE by an always-on and2_1 at the pin, and takes the sequencer's clock gate from the pin, was reviewed from the requirements, the plan and the netlists alone. The reviewer worked the ACTIVE edges at wake, entry and both turn-backs, the order of SEQ_CLK against LCLK and GCLK from the kit's Liberty at ss, -40 C and ff, 100 C, input hold with the macro's clock 0.5 ns late and RST_N at power-up, with an Icarus model of the clock structure, and found no runt pulse on CLK_G, GCLK, LCLK or SEQ_CLK. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1. The plan asks SLEEP to be stable 1 ns before the rise, but its measured setup is 1.891 ns at ss_cold (1.742 ns before the change, because SEQ_CLK now leaves the pin about 0.15 ns earlier). A core that changes SLEEP 1 ns before s is seen one edge late, and one that then stops CLK after s+2 leaves the macro half asleep.
     - serious
     - The datasheet gives SLEEP's measured setup, 2.847 ns at ss_cold on the present input stage, and the item stands in signoff/pending (X4).
     - The setup and hold runs of the input path (Input setup and hold, "Results").
   * - V2. The CLK pin now presents the and2_1 input and the dlclkp_1 clock pin, about 5.6 fF at tt by the kit's Liberty against 2.1 fF for the clkbuf_4 before, and the core's clock driver charges it from its own supply, so row sleep_clocked leaves out about 1.0 uA at 100 MHz.
     - minor
     - The datasheet lists the CLK input capacitance and the driver's share beside the clocked sleep current.
     - The datasheet, "Sleep with CLK running".
   * - V3. The gate at the pin undoes part of U2: input hold at ff_hot moved from -0.565 to -0.508 ns, and read access at ss_cold rose from 3.454 to 3.667 ns, of which the and2_1 accounts for about 0.18 ns by Liberty.
     - minor
     - Both margins hold: the hold allowance keeps about 0.24 ns beyond the 0.5 ns lag, and read access stays 0.33 ns under its limit.
     - Rows hold_skew and read_access.

Review of the read path
-----------------------

The netlists, decks and waveforms of the CI run of commit 04aaa0f were read again for the room on the read path, the input timing and the CI budget. The findings are below, each with the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1. One and3_4 drove SAE into 16 columns of about 13 fF each. At ss_cold SAE rose in 1.52 ns from 10 to 90 %, and SAE to DOUT took 1.0 ns, over a quarter of the read access.
     - serious
     - SAE comes from a nand3_4 and two clkinv_16 in parallel. In bench read at ss_cold on commit f79ddd8 it rises in 0.255 ns, the StrongARM decides 0.495 ns after SAE (set_b and reset_b VDD/2 apart) and DOUT follows 0.367 ns later. Read-1 lost about 35 mV to the sharper edge, which the sampled reference of each column won back.
     - Bench read prints sae_rise_ns, sense_decision_ns and sense_output_ns at ss_cold. Row read_access.
   * - W2. SAE fired 0.6 to 1.4 ns after the bitline had developed at every corner, the margin deck floored read-0 at VDD/2, and the kick of the pair on a floating RBL was never measured on the drawn column.
     - serious
     - The margin deck searches read-0 down to 0 V and prints both margins and the kick of every sample. A delay chain set where the margins balance at ff_hot read a word wrong at ss_cold, so SAE is timed by a replica read row, which follows the wordline and the read stack. Read-1 hardly depends on SAE's timing, and read-0 stays right down to VREF = 0 V at every corner, so the margins do not balance within one step. The replica fires at its earliest setting.
     - Row read_margin with both margins printed. Device sizing, "Sense enable and reference". The margin runs of 10 samples at ss_cold, sf_cold and fs_hot in the crossing runs.
   * - W8. SLEEP needed 1.891 ns of setup at ss_cold behind three delay cells, against the plan's 1 ns, and the input timing was measured at bit 0 of each bus only.
     - serious
     - SLEEP's hold delay lost its dlygate4sd3_1 with hold_skew met. With one clkdlybuf4s50_1 alone, hold_skew lost 16 bits at ff_hot. Address bits 0 and 1, the latest of each bus, and WDATA bit 0 are timed at every corner that is run.
     - The setup and hold runs of the input path at ss_cold, sf_cold and ff_hot (Input setup and hold, "Results"). Row hold_skew.
   * - W9. CI took 221.2 to 284.8 CPU-minutes on the same benches, against a budget of 200, and six whole-macro runs side by side held 22.8 GB of 23.
     - serious
     - The sleep point is held by sources of 1 S that conduct only at time zero instead of .ic lines, which ngspice applied by scanning the whole matrix for every held node at every Newton step, and every latch of it is held, so its operating point takes seconds. Bench macro steps on twice the default truncation error, because it counts bits only, which left its figures unchanged at tt and fs_hot. The Makefile reckons 4.2 GiB a run from the measured peak of 3.94 GiB, which gives signoff five cores on this machine. The model's transistor read leaves out the rewritten words, the margin search takes 8.5 runs a sample, and every bench of the whole macro or its read path but the sleep benches bypasses still devices after its operating point, which moved read access by 7 ps.
     - The CI run's wall and CPU time in the README (135.5 CPU-minutes for commit 2f1a80e, against 271.1 for commit 160ae4a).
   * - W10. The sense cell worked the kick on an 18 fF bitline where the extracted C_RBL is 26 to 28 fF, gave the pair's 32 mV of 3 sigma offset as the latch's, and this review's T2 and U1 counted two delay cells ahead of each input where the netlist has three.
     - minor
     - rf_sense gives the bitline with its devices, and the latch's offset from the margin bench beside the pair's. T2 and U1 name the cells.
     - The sense cell and this document, read against the netlists of this commit.
   * - W11. Bench read wrote words 0 and 1 and read 0, 1 and 0, so only RADDR[0] changed. A read with an address change in several bits settled about 60 ps later than read_access gave.
     - serious
     - Bench read writes words 0, 15, 5 and 10 and reads 0, 15, 0, 5, 10 and 5. Each read after the first changes every address bit and flips every RDATA bit, between the rows at the two ends of the column and of the decoder and between 5 and 10, whose bits move the other way round, with a write in most cycles. Row read_access takes the worst of the five.
     - Row read_access, and the timed model's transistor read, which runs the same program.
   * - W4. The CLK duty cycle of 45 to 55 % is promised and never simulated.
     - minor
     - Bench macro takes CLK's high time. Its whole program lost no bit at 45 % and at 55 % at all five corners, nor at 60, 65 and 70 % at ss_cold and at 40, 35 and 30 % at sf_cold.
     - Row duty_cycle (bench macro_duty, 55 % at ss_cold). The duty runs in the crossing runs ("Clock duty cycle").
   * - W5. The reference's window, charge, source impedance, settling and sleep level are not stated.
     - minor
     - The datasheet's section Reference gives the window of VREF at each corner at 3 sigma, the charge and current that VREF delivers, the 1 kOhm and 1.8 pF it was measured with, and a sleep and a wake with VREF switched off in sleep (4.334 nA at tt, the first reads right, the wake 0.049 ns longer at ss_cold).
     - Bench margin at five corners (10 samples outside CI, 30 in CI at ff_hot). Bench power prints vref_ua. Benches sleep_vref_off and wake_vref_off in benches/crossings_regfile.toml, outside CI.

Review of the replica-timed read path
-------------------------------------

After SAE moved to a replica read row and each column took a sampled reference, the changed sense path was read again from the specification, the plan and the netlists, and the CI run of commit 764062e was repeated on a clean clone. No read was wrong at any corner or crossing that was run. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1. The replica wordline carried four access gates and no wire, so SAE followed the driver alone and led a real row. In bench read at ss_cold a read-0 RBL had fallen by 0.4 VDD only 30 to 65 ps before SAE crossed VDD/2, and a weak wordline driver lost 48 bits while SAE moved 0.23 ns.
     - serious
     - The replica wordline carries sixteen access gates and the wire of sixteen columns from the column's extraction, with its read stacks at the far end. Read access at ss_cold rose from 2.678 to 2.954 ns, and bench read prints the read-0 slack of the column whose RBL falls last. Bench read also reads rows 15 and 0 in the cycle after each was written with its inverse.
     - Row read_access and read0_slack_ns of bench read. Row setup_reads (bench read_setup) at ss_cold and sf_cold with RADDR and RE at the timed model's setup checks.
   * - X2. With the sampled reference, read-0's search tried 0 V, where both pair devices are off, and printed the whole nominal VREF as its margin. The records said that a read-0 RBL reached VSS before SAE, where it sits at 0.6 to 0.9 V at ff_hot.
     - minor
     - A read counts as right only once the latch has split by VDD/2. Read-0 is searched down to 0.5 V, the lowest VREF that the reference switch passes, and is printed as a trip point or, where read-1's trip is nearer the nominal VREF, as a lower bound with its upper end. Bench margin prints RBL and VREF_L at SAE for both reads. The sizing record and the crossing runs were corrected.
     - Row read_margin, with read0_margin_mv, read0_bounded, read0_upper_mv and the RBL and VREF_L levels of each sample. Nominal runs at ss_cold and sf_cold in the sizing record.
   * - X3. rf_column_loads gave each of the other fifteen columns 0.87 fF of SAE, PCH_B and VREF wire, against 8.455 fF of SAE wire a column in the extraction. The sizing record had the replica's nand3_1 take RE_Q, and rf_reference said that its switch and the precharge float their nodes alike.
     - minor
     - rf_column_loads takes each column's wire from the extraction. The sizing record and rf_reference were corrected. The README's results come from the CI run of the commit that changes them.
     - Bench margin and bench column with the new loads, tests/test_column_loads.py, and the README.
   * - X4. The plan's 1 ns of SLEEP setup cannot be met beside the 0.5 ns hold allowance, because kit delay cells differ by about two times from ss_cold to ff_hot.
     - minor
     - The port table asks for at most 2 ns of SLEEP setup at ss_cold. With every kit cell from its extracted layout SLEEP's entry needs 2.847 ns, so the item stands in signoff/pending again.
     - The input timing runs (Input setup and hold, "Results") and row hold_skew.
   * - X5. The wake's supply peak of 4.677 mA at ff, -40 C came 0.3 ns after RDATA_EN rose, because every SR latch of the sleep point held a one and sixteen RDATA outputs charged at once. After a real wake RDATA showed whatever the latches settled to.
     - serious
     - An always-on valid flag, three nand2_1 that RDATA_EN clears and the first SAE after it sets, keeps RDATA low from the wake to the first read. The peak fell to 2.449 mA, at the falling edge where CLAMP falls and ACTIVE, READY and RDATA_EN rise.
     - Row wake_peak_current with peak_after_w_ns and footer_at_peak_ma, rows wake_time, wake_abort and rdata_hold, and the sequencer testbench, whose table expects RDATA low after a wake and after a turn-back at s+2 until the first read.
   * - W7, X6. With the cells' layout, active power reached 1.418 mW at tt.
     - serious
     - Own hold delays and latches, the sequencer's clock shut while awake and one SAE driver (1.109 mW).
     - Row active_power on the spread program, bench power_split.

Findings still open
-------------------

These findings are not fixed yet, or not in full. The last column names what shows each of them today.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - W3. The cold sleep point may be set by gmin, and the check at 1e-16 was made at tt only.
     - minor
     - Not made yet. The wakes at ss_cold start from the point taken at 1e-15.
     - Bench wake prints VSS_P at the start of each wake (sleep_vssp_v, 0.695 V at ss_cold). No run at 1e-16 or 1e-17 at ss_cold.
   * - W6. Sleep with the clock running costs about seven times the sleep limit.
     - minor
     - Not made yet.
     - Row sleep_clocked (1451.6 nA against its stretch limit of 2000 nA).
   * - W12. Sleep current rises when cold, and is given at tt and ff_hot only.
     - minor
     - The dlygate4sd3_1 has left SLEEP's hold delay. The split at five corners is not made yet.
     - Bench sleep_split outside CI, on the netlists of the sleep current by block (README).
   * - W13. Hot sleep is highest at fs_hot, not at the ff_hot of row sleep_current_hot.
     - minor
     - Not made yet.
     - Row sleep_current_hot at ff_hot (1911.8 nA). fs_hot is not printed in CI.
   * - Z1. The whole macro read wrong words at ss_cold with RADDR and RE at the model's setup checks, timed on the earlier input stage.
     - serious
     - Every input timed again, checks set from those runs. SLEEP needs 2.847 ns.
     - Row setup_reads.

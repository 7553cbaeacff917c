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
     - Bench sleep prints VSS_P at the settled sleep point (sleep_vssp_v), which must sit well above VSS. The sleep case with CLK running is not built yet and is listed.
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
     - Row read_access. The per-stage delays of the model bench are not built yet and are listed.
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
     - Bench macro writes a word at edge s and reads it after the wake. The edge-by-edge check of the sequencer bench is not built yet and is listed.
   * - R8. A sequencer clock taken from the gated domain stops in sleep.
     - minor
     - CLK and SLEEP reach the sequencer through always-on buffers.
     - Bench wake, whose sequencer clock stays live while VSS_P sits at its settled level.
   * - R9. ngspice's gmin adds about 7 nA of false leakage, and d_cosim draws no current for the sequencer.
     - minor
     - Bench sleep sets gmin to 1e-15 and adds the sequencer's leakage from the kit's Liberty for the synthesized cells.
     - Row sleep_current (sequencer_na is printed beside sleep_na).
   * - R10. Minimum cells leak about 1 uA at ff_hot against the 2 uA stretch row.
     - minor
     - Longer cell devices and a narrower footer are to be tried. The row is a stretch row and is printed as it stands.
     - Row sleep_current_hot, which is missed (about 2.2 uA, of which about 0.3 uA is the sequencer's Liberty leakage).
   * - R11. Active power was under-budgeted.
     - minor
     - Budget rewritten. Bench power alternates checkerboard and inverse so that every WBL and half the RBLs toggle.
     - Row active_power.
   * - R12. Faults that rerun whole-macro rows at every corner cost 75 core-minutes.
     - minor
     - Circuit faults aim at read_access, the margin bench is one column with a secant search, and long benches set minutes.
     - The CI log's total time, recorded in the README. The faults are not built yet and are listed.
   * - R13. The SR latches lose their state in sleep, and RST_N asserted while awake breaks the clamp-first order.
     - minor
     - RDATA is low while READY is low and undefined until the first read after a wake. RST_N is for power-up and sleep only.
     - The port table of the README. The sequencer's reset test is not built yet and is listed.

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

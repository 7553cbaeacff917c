Design failures
===============

Each failure below was met in simulation while the macro was brought up. The cause and the fix are given, and the run that showed it.

Input latches caught the next cycle's values
--------------------------------------------

The first whole-macro run at tt read every word one cycle early, and the write-only cycle before the first read fired the sense latches. The input flip-flops of the bench change their outputs about 0.3 ns after the clock edge, while the input latches of the macro closed about 0.4 ns after it (clock buffer, clock gate, latch clock buffer and the latch's own inverter), so the latches took the new address, data and enables. The latch clock now has a gate of its own on the always-on clock, without the buffer, and every synchronous input passes a sky130_fd_sc_hd__clkdlybuf4s50_1 ahead of its latch. The hold buffer adds 0.27 ns (ff_hot) to 0.62 ns (ss_cold), which comes out of the 5 ns low phase in which the decoders settle.

Cells at their metastable point in the sleep point
--------------------------------------------------

The wake phase of the macro bench at tt lost 128 bits although the entry had lost none. The sleep point was taken with nodesets on the cells, but ngspice's dynamic gmin stepping discards nodesets, and with the periphery floating many cells settled with Q and QB both near 0.83 V. They resolved at random on the first wordline activity. The cells are now held through the operating point and released for the transient, which keeps the entry's voltages without forcing the gated domain. How they are held, and the latches beside them, is described under "CI over its CPU budget".

Sense reference moved by the latches' kick
------------------------------------------

Each StrongARM latch draws 2 to 3 fC from VREF when SAE rises. Sixteen latches on the first 200 fF of decoupling would step VREF by about 0.25 V, far more than the read-1 margin can spare. The decoupling is now a 30 um by 30 um MIM capacitor of about 1.8 pF. Each column now samples VREF onto a node of its own (rf_reference), so the kick lands there, and VREF only recharges those nodes in the low phase.

Bitline kickback above its aim
------------------------------

The StrongARM input pair pulls a floating RBL down as SAE rises, against an aim of 30 mV. On the first landing's schematic column it measured 144 mV (ss_cold) to 260 mV (ff_hot). Three attempts (a plain pair, matched dummies on SAE, dummies on a delayed SAE) did not bring it under 155 mV, because a pair with a 3 sigma offset under 50 mV needs 2 to 3 fF of gate, whose channel charge on a bitline of 26 to 28 fF is well over 30 mV. Bench margin now prints the kick on the drawn column, RBL from SAE at 10 % to its lowest before the decision: 184 mV at ss_cold, 206 mV at sf_cold and 240 to 255 mV at ff_hot in the runs of the sizing record (Device sizing, "Sense enable and reference"). A fourth attempt left the kick on RBL and gave the reference gate one of the same sign. Each column samples VREF onto a node of its own (rf_reference) while PCH_B is low, and the pair's reference gate floats on it in the high phase, so the kick reaches both gates. Read-1 at ff_hot rose from 284 to 353 mV in nominal runs, but the kick itself did not fall, so the item stays open.

A sleep deck that ran twice
---------------------------

A plain deck with .meas lines and a .control block that also said run was simulated twice in one ngspice process. The second run could not restart the Icarus image behind d_cosim, so the sequencer's outputs were lost. Decks that only measure now have no .control block, and the decks that write waveforms keep their measures inside it.

Whole-macro runs out of memory in CI
------------------------------------

The first whole CI run lost the macro bench at tt, ff_hot and fs_hot, whose ngspice processes the kernel killed for memory while other benches ran beside them. A whole-macro ngspice run holds about 3.4 GB, because every kit device instance carries its own copy of the kit's model cards, and signoff starts one run on every core. make check now gives signoff only as many cores as the memory holds whole-macro runs, through taskset (five on a machine with 23.5 GiB, by the measured size given under "CI over its CPU budget").

Read-0 margin search that found no decision
-------------------------------------------

The first 30-sample margin run gave no value in 22 samples. Read-0 discharges RBL fully by the sense instant, so a bracket around RBL put VREF near 0 V, where the VREF side of the pair barely conducts and the latch had not decided 60 ps after SAE. Read-0 is now searched between VDD/2 and the nominal VREF, and the decision is taken 250 ps after SAE, when the latch has resolved. A read-0 that is still right at VDD/2 is reported with read0_at_floor, and its margin then counts as the nominal VREF less VDD/2, which is never more than the true margin.

Read address taken from the next cycle with the clock 0.57 ns late
------------------------------------------------------------------

The first run of bench hold_skew, with a clkdlybuf4s50_1 and a dlygate4sd3_1 ahead of every input latch, lost 32 bits at ff_hot and at fs_hot with the macro clock 0.57 and 0.63 ns behind the bench flip-flops. Each wrong read returned the word at the next cycle's read address, and only where an address bit rose, while the writes landed at the right words. A run with the clock 0.42 ns behind lost nothing, so the allowance lay between the two. Every input now passes three delay cells (clkdlybuf4s50_1, dlygate4sd3_1, clkdlybuf4s50_1, about 1.1 ns at ff 100 C), and WE and RE are gated by READY after their delays, because READY changes at the falling edge and must reach its latch within the low phase at ss_cold. The rerun lost no bit at either corner.

Hold bench clock short of its lag
---------------------------------

The first lag chain of bench hold_skew (clkdlybuf4s50_1 and clkdlybuf4s25_1) put the macro clock only 0.42 ns behind the flip-flops at ff_hot. The bench measures its own lag and stops when it is under 0.5 ns, which it did. The chain is now two clkdlybuf4s50_1, 0.57 ns at ff_hot and 0.64 ns at fs_hot.

Power program that never toggled
--------------------------------

The power program of the first landing wrote 0xAAAA in every cycle, because the checkerboard word it wrote on even steps equals the inverse word it wrote on odd steps, and from its third cycle it read a word that no longer changed. Neither WBL nor RDATA toggled in the measured window, so the 0.423 mW it gave was low. Three words are now written round-robin with a word and its complement in turn, each cycle reading the word written before it, and a test counts the toggles of the window. The figure rose to about 1.0 mW, which also carries the sequencer at transistor level and the longer hold delays.

Margin window shorter than the sense instant
--------------------------------------------

At ff, 100 C and 1.62 V SAE rises about 3.07 ns after the clock edge, while the margin deck simulated only 3 ns, so every measure failed and ngspice stopped on an empty alterparam. The first run of each sample now covers the whole high phase, later runs stop 400 ps after the SAE instant that it found, and the deck stops with its own message when SAE never rises. The same crossing now gives a figure.

Sleep transient at gmin 1e-15
-----------------------------

With gmin at 1e-15 the gated domain floats on leakage alone, and each time point of a transient took hundreds of Newton iterations (74 points in 30 ns took 345 s at tt). The sleep deck, with CLK stopped, now lets ngspice take steps of up to 20 ns. The deck with CLK running needs steps of a few picoseconds, so it keeps the default gmin, whose few nanoamperes are lost in the clock's microamperes.

Sense decision read before the latch resolved
---------------------------------------------

The margin bench at ss, -40 C and 1.62 V with the resistors and capacitors at their low corner stopped with "read-0 is wrong at the nominal VREF" in both samples, although RBL sat at 6 mV at the sense instant and the read bench read the same column correctly there. The latch was read 250 ps after SAE, when at that crossing it had split by only 15 mV. The decision is now read 1 ns after SAE, within the high phase at every corner.

Sequencer that never woke in a clone with capitals in its path
---------------------------------------------------------------

The first whole CI run of this landing, in a clone made by mktemp, read 0x0000 for every word at tt, ss_cold and fs_hot (384 bits lost each), and the runs at ff_hot and sf_cold stopped at their first time point and used no CPU for 20 minutes, both threads of ngspice waiting in the Icarus shim. Every log of the macro bench warned "mismatched XSPICE/co-simulator input counts: 3/0". ngspice lowercases the sim_args of the Icarus model, so the image under /tmp/tmp.LJNxmG7QrB was looked for under a lowercase path that did not exist, VVP loaded no module, and the sequencer's outputs never moved. The same image under /tmp/UPcaseX failed alone and ran once a lowercase copy of the folder was there. The plain decks were not hit, because signoff links their image into each run folder under a short name. The sequencer now runs in ngspice as a Verilator model built by ngspice's vlnggen and loaded by its full path, which ngspice keeps as written, and whose shim calls the model in ngspice's own thread, so the hang of two threads cannot recur either. Verilator is 2-state and sees no edge in a reset that is low from time zero, so the model is built with --x-initial-edge. A run of the sequencer alone through both shims gave the same seven outputs at all 599 points sampled every 0.5 ns over reset, wake and the three entry cases. The Icarus testbench of the sequencer is unchanged.

Timed model short by a quarter at ss_cold
-----------------------------------------

The first timed model summed the clock to the read wordline, the bitline's development, the latch and the output. In the read bench at ss_cold, with commit 7e1f68e and extra probes, the wordline reached 50 % 1.11 ns after CLK and RBL crossed VREF 0.23 ns later, but SAE rose only at 2.30 ns, because the delay chain is set by read-0 at ff_hot and slows down more than the read stack from ff_hot to ss_cold. The sum gave about 2.6 ns against 3.45 ns on transistors. The model now lets the latch decide at the later of the developed bitline and SAE, and takes the clock to SAE from its own block simulation.

Model block loads without the extracted SAE wiring
--------------------------------------------------

A cheaper block deck, with two extracted columns and the other fourteen as schematic loads from rf_column_loads, gave a clock-to-SAE term of 1.387 ns at tt against 1.560 ns with sixteen extracted columns, and the model missed the transistors by 10.2 %. The schematic loads carry an estimate of 0.87 fF of wire per column on every control net, while the extraction has 7.9 fF on SAE alone. The fourteen load columns now take their wiring on RWL, PCH_B, SAE and VREF from the capacitors of the extracted column, and the clock-to-SAE term is 1.572 ns at tt.

Clock running in sleep above its stretch limit
----------------------------------------------

With CLK running at 100 MHz in sleep the macro drew 3622 nA at tt in the CI run of commit 7afd0dd, against the 2000 nA of the project's stretch row sleep_clocked, because the always-on clkbuf_4 at the pin drove the two and2_4 clock gates and the sequencer's dlclkp_1 at every edge. Two attempts were run on bench sleep_clocked at tt, each on a copy of commit 7e1f68e with the change below. A clkbuf_1 in place of the clkbuf_4 gave 2318 nA. An and2_1 that gates CLK with ACTIVE at the pin, ahead of the clkbuf_4, with the sequencer's clock gate taken from the pin, gave 709.6 nA, because a clock that runs in sleep then toggles only the inputs of those two gates, whose charge comes from the core's clock driver, and their own first stages. The second attempt is the design now. Both figures are the macro's own supply. The pin's load on the core's clock driver rose from about 2.1 to 5.6 fF at tt by the kit's Liberty, about 0.6 uA more at 100 MHz from the core's supply, which the row does not hold.

CI over its CPU budget
----------------------

The first whole CI run with the model bench, the sequencer's benches and flow and the fourth planted fault, on commit b2c030b with signoff on five cores, took 247.9 CPU-minutes against the project's budget of 220. By the times of its run folders the macro bench took 130 minutes over its five corners, the model bench 32, the wake bench 19, the margin bench 19 and the sleep bench 11. Most of a whole-macro run that starts from stored cells goes into its operating point: the read deck at ss_cold took 3.4 minutes for its operating point with the 512 cell nodes held by .ic and 0.4 minutes without them. Three changes were made. The read bench and the model's transistor read now write their two words instead of holding the cells through the operating point, the power-up program has one reset cycle instead of two and a cycle asleep, and the model's block deck loads its fourteen other columns with schematic devices and extracted wiring instead of sixteen extracted columns. On commit 17c71d1 the model bench fell to 17.8 minutes and each read run to about 3 minutes, but the whole run took 262.3 CPU-minutes on six cores, because the macro, wake, sleep and margin benches took 10 to 50 % longer than in the run before. A third run with signoff on three cores (commit 8ef5442) took the same time for each macro corner it finished (25.5 against 26.0 minutes at tt), so the spread is not the number of runs at once, and it was stopped. A run of commit e2af3e6 on six cores, with the same circuits and benches, gave the same figures in 221.2 CPU-minutes. What made the run of 17c71d1 take 41 CPU-minutes more was not found. The budget is still not met. The operating points of the sleep-point benches (the macro's wake phase, bench wake and bench sleep), each of several minutes with the cells held by .ic at gmin 1e-15, are the next place to look.

A whole CI run of commit 04aaa0f on six cores took 284.8 CPU-minutes and 3193 s. The benches of that commit were then timed on a machine with 23.5 GiB that carried other work, with at most two of their runs side by side, each by ``signoff sim`` at one or two corners under ``/usr/bin/time -v`` and with ``rusage all`` added after each ngspice run to split the operating point from the transient. The operating points that start from held cells cost far more than the read deck had shown (table below). Their Newton iterations took 0.7 to 0.8 s each, against 0.02 s in the transient that follows, because ngspice applies an .ic by clearing the row of its node and finds that row's entries by scanning every column of the matrix (28638 equations), for each of the 512 held nodes at every iteration.

The sleep point is now held by one behavioural current source of 1 S for each held node, which conducts only at time zero (``i=time > 0 ? 0 : v(node) - level``) and lets go at the first time step, as an .ic does. The operating point of bench wake at ss_cold now takes 3.9 s and that of the wake phase of bench macro at fs_hot 6.5 s. A different hold sends the gmin stepping along another path, and the old path had not settled every latch. In the wake phase of bench macro at tt, in bench sleep at tt and in bench sleep_clocked at tt, all sixteen sense SR latches sat at their metastable point (1.718 V on both sides, 1.535 V with CLK running). In bench wake the stepping had left them holding ones at ss_cold and ff_hot and zeros at ff_hot and -40 C. Every latch of the sleep point is therefore held now: both sides of each cell as before, the SR latch of each column at VDD on one side, and the slave latch of each bench flip-flop low. Bench macro holds the side of each SR latch that was high at the end of its entry, and the plain decks hold ones.

Bench macro also lets its time step follow twice the default truncation error (trtol 14 instead of 7), because it counts bits 0.3 ns before each edge and measures nothing else in its transients. In bench read at ss_cold the same setting cut the transient by 18 % and moved the read access by 19 ps, so the benches that measure a time keep the default.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Bench
     - Corner
     - 04aaa0f (CPU-min)
     - Of which operating point
     - Now (CPU-min)
   * - macro
     - tt
     - 24.3
     - 6.0
     - 15.3
   * - macro
     - fs_hot
     - 30.1
     - 10.9
     - 15.3
   * - wake
     - ss_cold
     - 7.9
     - 4.0
     - 4.2
   * - wake
     - ff_hot at -40 C
     - 12.4
     - 8.0
     - 4.8
   * - sleep
     - tt
     - 7.2
     - 6.8
     - 0.6
   * - sleep
     - ff_hot
     - 3.3
     - 2.9
     - 0.5
   * - sleep_clocked
     - tt
     - 4.3
     - 2.8
     - 1.5
   * - power
     - tt
     - 5.0
     - 0.1
     - unchanged
   * - hold_skew
     - ff_hot
     - 4.1
     - 0.1
     - unchanged
   * - read
     - ss_cold
     - 2.7
     - 0.1
     - unchanged
   * - model
     - tt
     - 3.0
     - 0.1
     - unchanged
   * - margin
     - ff_hot, one sample
     - 0.65
     - 0.03
     - unchanged
   * - column (column configuration)
     - tt
     - 0.5
     -
     - unchanged
   * - flow
     -
     - 1.5
     -
     - unchanged

Each figure is the user and system time of one ``signoff sim`` of the bench at that corner. The wake phase of bench macro at fs_hot, which the kernel killed for memory taken by other work in the first attempt, was run again alone from the same entry, and the two phases are added. Bench wake at ss_cold, run twice by signoff, is the time of one of the two runs. The figures of each bench changed as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 18 18

   * - Bench
     - Corner
     - Figure
     - 04aaa0f
     - Now
   * - macro
     - tt
     - bits lost, entry, hold
     - 0, 0, 0
     - 0, 0, 0
   * - macro
     - tt
     - VSS_P at the sleep point
     - 1.4120 V
     - 1.4206 V
   * - macro
     - fs_hot
     - bits lost, entry, hold
     - 0, 0, 0
     - 0, 0, 0
   * - macro
     - fs_hot
     - VSS_P at the sleep point
     - 1.5694 V
     - 1.5694 V
   * - wake
     - ss_cold
     - wake, withdrawn entries
     - 33.325, 23.359, 23.319 ns
     - 33.325, 23.357, 23.309 ns
   * - wake
     - ss_cold
     - VSS_P, peak current
     - 0.6602 V, 1.727 mA
     - 0.6601 V, 1.727 mA
   * - wake
     - ff_hot
     - wake, withdrawn entries
     - 31.629, 21.673, 21.701 ns
     - 31.629, 21.673, 21.700 ns
   * - wake
     - ff_hot
     - VSS_P, peak current
     - 1.6085 V, 2.419 mA
     - 1.6088 V, 2.419 mA
   * - wake
     - ff_hot at -40 C
     - wake, withdrawn entries
     - 31.495, 21.523, 21.531 ns
     - 31.551, 21.523, 21.531 ns
   * - wake
     - ff_hot at -40 C
     - VSS_P, peak current
     - 1.3952 V, 2.601 mA
     - 1.3570 V, 4.674 mA
   * - sleep
     - tt
     - sleep current, VSS_P
     - 4.336 nA, 1.4120 V
     - 4.325 nA, 1.4166 V
   * - sleep
     - ff_hot
     - sleep current, VSS_P
     - 1904.7 nA, 1.6085 V
     - 1904.1 nA, 1.6087 V
   * - sleep_clocked
     - tt
     - sleep current, VSS_P
     - 709.61 nA, 1.1204 V
     - 709.43 nA, 1.0240 V
   * - sleep_clocked
     - ff_hot
     - sleep current, VSS_P
     - 2889.5 nA, 1.6051 V
     - 2888.2 nA, 1.6054 V

The figures of bench macro at tt and fs_hot are the same with trtol at 7 and at 14. The figures that moved, moved with the latches. With ones held in the sense latches, bench wake at ff_hot and -40 C draws 4.674 mA from the supply 4.6 ns before its first access, when RDATA_EN rises and the sixteen RDATA outputs charge their loads at once. The same deck with the SR latches held on their other side gave every figure of 04aaa0f again (2.601 mA, 31.495 ns, VSS_P at 1.3954 V). A read of 0xFFFF before sleep leaves the same ones in the latches, so the stretch row wake_peak_current now covers that case, and it is met by 0.33 mA. In bench sleep at tt, in bench sleep_clocked at tt and in the wake phase of bench macro at tt, VSS_P moved by 4.6, -96 and 8.6 mV once no latch conducted through its metastable point, and the sleep currents moved by 0.25 % or less. Bench sleep_split, outside CI, takes the same holds and was not run again.

In the CI run of 04aaa0f six whole-macro runs side by side held 3.8 GB each. The largest single run measured here peaked at 3.94 GiB resident (benches sleep, sleep_clocked and power, whose sequencer is at transistor level), and bench macro at 3.65 GiB. make check now reckons 4.2 GiB a run beside 2 GiB for everything else, which gives signoff five cores on 23.5 GiB, and two cores on a two-core machine with at least 10.4 GiB.

Added over the benches and corners of CI, with bench macro at its three other corners taken as the mean of tt and fs_hot, hold_skew at fs_hot as at ff_hot, 30 margin samples at the cost of one, three runs of bench read (its own and one for each planted circuit fault), and the model bench at the 17.8 minutes of the run of 17c71d1, the whole CI comes to about 234 CPU-minutes before these changes and 151 after them on the machine that measured them. The same ratio takes the whole run of 04aaa0f from 284.8 to about 184 CPU-minutes. No whole CI run was made with the changes, so the row stays in signoff/pending. The margin bench (about 19.5 CPU-minutes, eleven transients a sample) and bench macro (about 77) are now the largest items.

The whole CI run of commit cc93435, the first with the loaded replica, the valid flag, the rewritten reads of bench read and the new margin search, took 297.0 CPU-minutes and 3978 s on five cores of this machine. Bench wake at ss_cold took 6.0 CPU-minutes a run on commit 764062e and 6.2 on cc93435 here, run side by side, against 4.2 on the machine whose CI run of 764062e took 203.2 CPU-minutes, so this machine runs the same benches about 1.4 times slower. By the times of its run folders the macro bench took 143 CPU-minutes over its five corners (42 at sf_cold), the margin bench 52, the model bench about 32, the read bench and its two faults 19, the wake bench 14, bench hold_skew 13, the power bench 8 and the two sleep benches 5. Four changes were measured:

- The margin search takes read-1 first from two levels just under its RBL level at SAE, and stops read-0 once the level where it is still right lies further from the nominal VREF than read-1's trip. It took 10.7 runs a sample in that run, against 12 before, for 51.6 CPU-minutes over 30 samples.
- The model bench's transistor read leaves out the two rewritten words of bench read, which the model does not tell apart, so its program stays at eleven cycles at each of the five corners.
- Bench hold_skew at ff_hot, run side by side as a proxy of the macro bench, took 338 s with the default tolerances, 288 s with twice the default truncation error and 226 s with twice the default relative tolerance as well, and lost no bit in each. The macro bench, which counts bits only and already stepped on twice the truncation error, now also runs at twice the default relative tolerance (reltol 2e-3). Bench hold_skew keeps the default, because it times a race.
- A largest time step of 1 ns instead of 250 ps saved 2 % in bench hold_skew and was not adopted, because the steps are set by the truncation error, not by the cap.

The CI run of commit bd4c8b2, with the macro bench at reltol 2e-3, gave the same figures for every row, the macro bench's sleep points included, in 253.5 CPU-minutes and 3515 s, with the macro bench at 105 CPU-minutes. That is still over the budget of 200 on this machine, so the item stays in signoff/pending. On a machine of two cores, 253.5 CPU-minutes take over two hours, beyond the 120 minutes that CI allows.

More changes were measured on this machine. Each whole-macro figure below is the user time of the entry phase of bench macro at tt (420 ns, 41 cycles), run by ngspice from the deck that signoff wrote in the CI run of bd4c8b2 with only its options changed, five runs side by side; the same deck alone took 672 s against 710 s among five, so runs side by side cost about 5 % more each.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Options of the entry phase
     - User time (s)
     - Accepted steps
     - Against gear, reltol 2e-3, xtrtol 14
   * - gear, reltol 2e-3, xtrtol 14 (bench macro as it is)
     - 710
     - 2900
     - the same steps as in the CI run
   * - trapezoidal, reltol 2e-3, xtrtol 14
     - 598
     - 2493
     - the same bits, cells within 3.6 mV
   * - gear, reltol 5e-3, xtrtol 14
     - 584
     - 2492
     - the same bits, cells within 3.6 mV
   * - gear, reltol 2e-3, xtrtol 28
     - 594
     - 2506
     - the same bits, cells within 3.8 mV
   * - gear, reltol 2e-3, xtrtol 14, abstol 1e-10, vntol 1e-5
     - 670
     - 2900
     - the same bits and cells
   * - gear, reltol 2e-3, xtrtol 14, largest step 1 ns
     - 635
     - 2331
     - the same bits and cells
   * - gear, reltol 5e-3, xtrtol 14, largest step 1 ns
     - 531
     - 1742
     - the same bits, cells within 3.5 mV
   * - trapezoidal, reltol 3e-3, xtrtol 14, largest step 1 ns
     - 491
     - 1595
     - 22 of 41 reads wrong, cells up to 1.83 V apart

- The fastest setting that kept every bit at tt, gear at reltol 5e-3 with steps of up to 1 ns, was run as bench macro at all five corners (``signoff sim signoff/regfile.toml macro``). It lost no bit at tt, ff_hot and fs_hot, with the same sleep points to 0.1 mV, but lost 328 bits at ss_cold (whole words read as 0x0000 or 0xFFFF from the sixth cycle on) and 8 at sf_cold, where the runs of bd4c8b2 at reltol 2e-3 lost none. It was not adopted ("Whole words lost under looser tolerances at ss_cold"), and bench macro keeps gear, reltol 2e-3 and xtrtol 14.
- The margin search now starts read-1 at 33 mV under the RBL level at SAE, where the trip of an average sample lay at ff_hot in the CI run of bd4c8b2 (33 mV mean, 26 mV sigma over 30 samples), steps away from it by 30 mV, doubling, and halves the bracket to 8 mV instead of 4 mV. Each run ends once one side of the latch has fallen under VDD/10, and the clock edge comes at 0.1 ns instead of 1.5 ns, because the operating point already holds RBL and VREF_L precharged. On the first two samples at ff_hot the runs a sample fell from 10 to 8, read-1 moved by 1.4 and -2.4 mV, and read-0, the kick and both reads' RBL and VREF_L at SAE stayed as they were. On two samples at ss_cold, where read-0 is searched to its trip, the runs a sample fell from 17 to 14, read-0 moved by 1.6 mV in each and read-1 by 1.4 and -2.4 mV, with the same kick. Over the 30 samples at ff_hot (``signoff sim signoff/regfile.toml margin --corner ff_hot``, three runs side by side beside four whole-macro runs) the search took 8.5 runs a sample against 10.7, 31.4 CPU-minutes against about 52, and the row gave 285.4 mV against 284.9 mV.
- The tolerances of bench macro (gear, reltol 2e-3, xtrtol 14) were tried on the benches that measure a figure, each by ``signoff sim`` at one corner. Bench read at ss_cold took 5.4 CPU-minutes against 6.3, but read access moved from 2.954 to 2.901 ns and the read-0 slack from 0.282 to 0.228 ns. The model bench's transistor read moved the model's error from 2.58 to 5.55 % at tt and from 4.13 to 2.42 % at ss_cold. Bench power at tt took 6.4 CPU-minutes against 8.1 and gave 1.143 mW against 1.136 mW. A tolerance that moves a timed figure by 2 % costs more than the minutes it saves, so these benches keep the default tolerances, as bench wake does for its peak current and bench hold_skew for the race that it times.

The CI run of commit 160ae4a, with the new margin search, took 271.1 CPU-minutes and 3753 s on five cores and gave the same figure for every row but the read margin (285.4 against 284.9 mV). By the times of its run folders the margin bench took 33 minutes against 48, but the macro bench took 128 against 110 with the same netlists and options, and the model bench 34 against 29, so the same benches spread by about a tenth from one run to the next on this machine. The budget is still not met. What is left to try changes what the benches simulate rather than how: the 27 dfxtp_1 of the bench fixture, of 24 to 26 transistors each, in every whole-macro run, could give way to sources timed at the flip-flops' clock to Q in every bench but hold_skew, whose race they make (the entry phase at tt, with each flip-flop replaced by a resistor from its stimulus and the vectors moved 15.4 ns later, took 567 s alone against 672 s for the deck as it is; that run was a cost estimate, and its reads were not checked); and the model bench's transistor read of the whole macro at five corners (about 26 minutes) could run on the read path alone, as bench margin does.

A profile of the entry phase of bench macro at tt over its first 60 ns (``rusage all`` after the run) put 37.3 s of the transient's 46.9 s into loading the 5485 BSIM4 instances, of which the 2592 in the array hold still in most time steps. ngspice's device bypass keeps the last evaluation of a device whose terminal voltages and currents moved by less than the Newton tolerances, and it cut that load to 26.6 s. With bypass in the operating point as well, three benches went wrong ("Sleep point lost with bypass in the operating point"). The benches that simulate the whole macro or its read path, except the sleep benches, now take the operating point without bypass and turn it on at the first time step (``stop when time > 1p``, ``option bypass=1``, ``resume``). ngspice prints that stop with the last message of the operating point's first Newton run, which gmin stepping then overcame ("Too many iterations without convergence"), so the log check of the command benches takes out exactly that one report. Each bench was run by ``signoff sim`` at the corners of its rows on commit 11f5adb with bypass after the operating point, with up to four runs side by side. The figures without bypass are those of the CI run of commit 160ae4a, whose benches 11f5adb keeps, and the runs of bench read, the two margin samples and bench macro were made again without bypass beside the others, with the same figures:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Without bypass
     - With bypass after the operating point
   * - read, ss_cold
     - 2.954 ns
     - 2.9611 ns (2.9612 ns and 192 s against 236 s with bypass from time zero)
   * - wake, ss_cold
     - 32.638 ns, abort 22.644 ns
     - 32.648 ns, abort 22.652 ns
   * - wake, ff_hot at -40 C
     - 2.449 mA peak, 2.679 mA in the footer
     - 2.449 mA, 2.679 mA
   * - power, tt
     - 1.136 mW
     - 1.136 mW
   * - hold_skew, ff_hot and fs_hot
     - 0 bits, lag 0.593 and 0.652 ns
     - 0 bits, lag 0.593 and 0.652 ns
   * - margin, ff_hot, 2 samples
     - 294.15 mV, 59.7 s
     - 294.15 mV, 44.6 s
   * - model, tt and ss_cold
     - 2.58 and 4.13 %
     - 2.63 and 4.38 %
   * - macro, tt and ss_cold
     - 0 bits, VSS_P 1.4206 and 0.6584 V, 684 s and 792 s
     - 0 bits, VSS_P 1.4206 and 0.6584 V, 1226 s for both

Read access moved by 7 ps, while the same bench at half the default relative tolerance (reltol 5e-4, no bypass) gave 2.9186 ns, 35 ps under the figure at the default. The bypass step is therefore five times smaller than the error of the default tolerance itself, and it is adopted. The times in the table were taken with other runs beside them, so they compare only within a row. The sleep benches and the column bench keep ngspice's default, because their figures are leakage or their runs are short.

The CI run of commit 2f1a80e, the first with bypass, took 135.5 CPU-minutes and 1932 s on five cores and gave the figures above, so the budget is met and the item has left signoff/pending. By the times of its run folders the macro bench took 60.5 minutes over its five corners, the model bench 19.6, the margin bench 15.0, bench hold_skew 9.9, bench wake 8.8 and bench power 5.1. Bypass alone cut each bench by 17 to 25 % in the runs above, so part of the fall from 271.1 CPU-minutes is this machine's own spread, which is wider than the tenth given above: the 60 ns deck of the profile took 36.3 s and 44.1 s for its transient in two runs on the same day. Had the run been as slow as that of commit 160ae4a, with bypass saving a fifth, it would have taken about 217 CPU-minutes, so the budget holds with room only while the machine runs as it did for this run. The CI run of commit 1d7d392, which adds row duty_cycle (a whole-macro run at ss_cold, 11.4 minutes), took 148.9 CPU-minutes and 2486 s, and that of commit c01f9c3, with the same benches, 148.5 CPU-minutes and 2422 s.

Sharp sense enable that cost read-1 margin
------------------------------------------

SAE from a nand3_2 and a clkinv_16 rose in 0.36 ns at ss_cold instead of 1.52 ns, but read-1 at ff_hot fell from 319 to about 280 mV in nominal runs of bench margin, which would have left about 225 mV after 3 sigma against the 257 mV that the design had. The pair's kick lands on RBL before the latch has integrated the input, so a faster edge turns more of it into input. A clkinv_8 gave 293 mV and a clkinv_4 314 mV, at the cost of the edge. The fix is the sampled reference beside each column (rf_reference), which puts a kick of the same sign on the reference gate. The runs are in the sizing record (Device sizing, "Sense enable and reference").

Sense enable ahead of the wordline at ss_cold
---------------------------------------------

With SAE taken from GCLK through a clkbuf_1, the read-0 and read-1 margins at ff_hot balanced, but bench read at ss_cold read word 15 wrong: SAE fired 1.19 to 1.23 ns after CLK, while the read wordline reached 50 % at 1.22 to 1.25 ns. The margin deck gave only 51 mV of read-0 at sf_cold. The kit cells of a delay chain speed up from sf_cold to ff_hot by more than the wordline driver and the read stack, so a chain set at ff_hot is early at the slow end. SAE is now timed by a replica read row on RWL_EN1 (rf_replica), whose read stacks discharge a replica bitline, so it follows the wordline driver and the read current over corners.

Reference node that slowed the latch
------------------------------------

With the reference capacitor drawn at 2/0.15 um, bench read at ss_cold gave 3.327 ns, and the latch took 0.818 ns from SAE to its decision against 0.426 ns with the shared VREF. A small reference node takes most of the kick, so the reference gate falls with RBL and the pair starts the decision with little overdrive. The capacitor is now 2/0.7 um, which gives 0.495 ns and keeps read-1 above 300 mV at ff_hot and sf_cold.

Planted faults that the faster read path no longer failed
----------------------------------------------------------

After the read path gained about 1 ns at ss_cold, neither circuit fault moved read_access over its limit. Bench read at ss_cold gave 3.884 ns with SAE's gate on the end of the write-pulse chain (sae_late_tap, moved to the new sense chain) and 3.539 ns with GCLK's gate placed as and2_0 (gclk_weak_gate), on copies of the netlists of commit f79ddd8. A slower SAE driver did not serve either: two clkinv_1 gave 3.427 ns, and one clkinv_1 left SAE short of 90 % within the high phase, so bench read stops without a figure. Two faults that break every read instead (the replica's stacks storing 1, and the wordline driver's pull-ups at 0.42 um) were tried next, but signoff counts a fault as caught only where the row goes from a figure that passes to one that fails, and a read that never completes gives no figure. On copies of commit a0c254e, two slips of a clock net remain, each a wiring error that a designer could make. In read_enable_late the buffers of the read wordline enables take the end of the write-pulse chain instead of GCLK, which gave 4.302 ns in bench read at ss_cold, and in bench model it moved the CLK to RWL term from 1.185 to 2.723 ns and the CLK to SAE term from 1.539 to 3.069 ns (model 4.102 ns, 4.65 % from the transistors). In replica_late_enable the replica row takes the end of the write-pulse chain instead of RWL_EN1, which gave 4.053 ns. The second is caught by 53 ps only.

SLEEP's setup over the plan's 1 ns
----------------------------------

Behind the three delay cells of the latched inputs, SLEEP needed 1.891 ns of setup at ss_cold against the 1 ns of the plan's port table. Two attempts were run. Without the dlygate4sd3_1, SLEEP passes two clkdlybuf4s50_1 and needed 1.613 ns at ss_cold and 0.706 ns at ff_hot on the kit cells' plain SPICE, with its hold at -1.342 and -0.604 ns, and bench hold_skew lost no bit at ff_hot or fs_hot. With the cells' extracted layout it needs 2.847 ns at ss_cold ("Input setup short after the input stage changed"). This is the design now, and it also takes the dlygate's pfet_01v8_hvt, which ngspice accepts at ss, -40 C only with its model check off, out of the always-on domain. With one clkdlybuf4s50_1 alone, on a copy of commit f28b0d5, bench hold_skew at ff_hot lost 16 bits with the macro clock 0.592 ns behind the flip-flops. The window between SLEEP's setup at ss_cold and its hold at ff_hot is set by kit cells whose delay differs by a factor of about two between the two corners, so a setup of 1 ns at ss_cold leaves too little hold at ff_hot for the 0.5 ns of clock lag. The three recorded attempts are three delay cells (1.891 ns), two (1.613 ns, hold_skew met) and one (16 bits lost in hold_skew). The port table now asks for at most 2 ns of SLEEP setup at ss_cold, which the two cells meet with 1.613 ns, so the item has left signoff/pending.

Replica wordline lighter than a real row
----------------------------------------

The replica wordline carried only the four access gates of its own stacks and no wire, while a real read wordline carries sixteen access gates and the wire of sixteen columns. SAE therefore followed the driver's own delay and not the farthest cell. In bench read at ss_cold on commit 764062e a read-0 RBL had fallen by 0.4 VDD only 30 to 65 ps before SAE crossed VDD/2, and a run with the wordline driver's pull-ups at 0.42 um moved RWL 1.51 ns later but SAE only 0.23 ns, and lost 48 bits. The replica wordline now carries sixteen access gates (rf_replica, the twelve that do not read tied on VSS) and 22.6 fF of wire (rf_wire_replica, 1.27 to 1.44 fF a column in the column's extraction, and the run from the driver), with its four read stacks at the far end. Bench read at ss_cold went from 2.678 to 2.953 ns on the same reads (netlists of commit 3c2cb1e).

Stale sense data at the pins after a wake
-----------------------------------------

The wake's supply peak at ff, 1.98 V, -40 C rose to 4.677 mA on commit 764062e, 0.3 ns after the falling edge at which RDATA_EN rose. The SR latches of the sense amplifiers sit on VSS_P and lose their word in sleep, and the sleep point holds each at one, so sixteen RDATA outputs and their loads charged at once, while the footer carried 0.13 mA. After a real wake RDATA would show whatever the latches settled to. RDATA now passes an always-on valid flag (three nand2_1 on VSS) that RDATA_EN clears while it is low and the first SAE after it sets, so RDATA stays low from the wake to the first read. Bench wake at ff, -40 C then peaked at 2.449 mA, 15.26 ns after the rise at w, at the falling edge where CLAMP falls and ACTIVE, READY and RDATA_EN rise, with 0.144 mA through the footer at that instant. The run was ``signoff sim signoff/regfile.toml wake --corner ff_hot`` on the netlists of commit 3c2cb1e.

Read-0 counted right before the latch decided
---------------------------------------------

The margin deck took a read as right when the latch's split had the right sign 1 ns after SAE. With the sampled reference the read-0 search tried 0 V after the nominal VREF, where both pair devices are off, and then the lowest VREF that the reference switch passes (0.5 V). At ff_hot the split there was only 0.10 to 0.16 V after 1 ns in every one of 30 samples, against about VDD for a decided latch, so the sign alone had counted an undecided latch as a read-0 that was right, and printed the whole range as its margin. A read now counts as right only once the split has reached VDD/2 the right way, which is where the set and reset buffers of the SR latch switch. Read-0 is then searched down to 0.5 V, or until the level where it is still right lies further from the nominal VREF than read-1's trip, and is printed as that lower bound with read0_bounded and read0_upper_mv beside it. In nominal runs on commit 3c2cb1e, read-0 at ff_hot stays right down to about 1.04 V (at least 542 mV), and at ss_cold its trip lies at 1.111 V, 185 mV under the nominal VREF, below read-1's 297 mV there. Row read_margin is set at ff_hot, where read-1 still sets every sample.

Column loads lighter than the extraction
----------------------------------------

The fifteen other columns of bench margin and bench column carried 0.87 fF each of every wordline and of SAE, PCH_B and VREF, where the column's extraction gives 8.455 fF of SAE wire and 6.787 fF of PCH_B wire a column, so the benches of one column saw sharper edges than the macro. rf_column_loads now takes each column's wire from the extraction. In bench margin at ff_hot SAE moved about 33 ps later and the kick on RBL fell from about 247 to 190 mV.

Read port setup short at sf_cold
--------------------------------

The datasheet gave setup at ss_cold and ff_hot only. With RADDR and RE changing 1.320 and 1.554 ns before the rise, their ss_cold figures, bench read_setup at sf_cold lost 72 bits, because a rising input takes longer through the three hold-delay cells there and reached its dlxtn_1 latch as LCLK rose. The read port was timed at sf_cold, where RADDR needs 1.756 ns and RE 1.873 ns, and the datasheet, the README and the timed model now carry those figures. At them bench read_setup, then outside CI, lost no bit on the netlists of commit 3c2cb1e, and those figures held until the input stage changed ("Input setup short after the input stage changed").

Input setup short after the input stage changed
-----------------------------------------------

The timed model checked the setups that the path decks had given on the earlier input stage, three kit delay cells and a dlxtn_1 at each input with every kit cell from its plain SPICE, the worst being 1.756 ns for RADDR and 1.873 ns for RE at sf_cold. When the inputs moved to rf_hold_delay and rf_latch and the kit cells to their extracted layout, the inputs were not timed again, and every whole-macro bench launched its inputs from the edge before, so no run held the model's checks. Bench read_setup, with RADDR and RE changing at those checks and every other input from the edge before, lost 120 bits of 128 at ss_cold and 72 at sf_cold on the netlists of commit 303e184 (RADDR 1.773 and 1.840 ns, RE 1.906 and 1.994 ns before the rise). Every input was then timed again at ss_cold, sf_cold and ff_hot on those netlists. A rising address bit now needs 2.070 ns at ss_cold and 2.196 ns at sf_cold, and SLEEP's entry 2.847 ns at ss_cold, over the plan's 2 ns. The model, the README and the datasheet carry the new figures, and bench read_setup runs in CI at ss_cold and sf_cold (row setup_reads), with its late clocks set from the model's own parameters, so a read port that becomes slower than the model's checks loses bits in CI.

Whole words lost under looser tolerances at ss_cold
---------------------------------------------------

Bench macro at gear, reltol 5e-3, xtrtol 14 and a largest step of 1 ns read every word right at tt, ff_hot and fs_hot, but at ss_cold it read whole words as 0x0000 or 0xFFFF from the sixth cycle of the entry on and in every read after the wake (328 bits, with 40 cells lost at the end of the entry and 16 bits in the RDATA hold cycles), and at sf_cold it lost 8 bits. The same benches at reltol 2e-3 with steps of up to 250 ps lost no bit at any corner in the CI runs of cc93435 and bd4c8b2. A whole word wrong at once points at the read control, SAE or the valid flag rather than at one cell. Which signal the loose steps mistimed was not traced, so a race at the slow corners that the tighter runs hide is not ruled out by these runs either. The fix was to keep bench macro at reltol 2e-3 with the 250 ps cap, and to give no bench a tolerance looser than that. The trapezoidal rule at reltol 3e-3 with steps of up to 1 ns gave 22 wrong reads of 41 at tt and was not run further.

Sleep point lost with bypass in the operating point
---------------------------------------------------

With device bypass on for the whole run (``.options bypass=1``), bench sleep at tt settled VSS_P at 0.983 V and drew 22.1 nA, against 1.417 V and 4.33 nA without it, and bench wake at ff_hot and -40 C started from VSS_P at 28 mV and peaked at 3.53 mA against 2.45 mA. In bench hold_skew at fs_hot, gmin stepping failed and source stepping left the lag chain's middle node at 0.99 V with CLK low, so the bench timed its lag from the wrong edge (-9.35 ns) and gave no figure. Bypass keeps a device's last evaluation while its current moves by less than the relative tolerance plus 1 pA, which a sleep point's leakage currents hardly exceed. Which devices the stepping left behind was not traced. The fix is to take the operating point without bypass and to turn it on at the first time step, which gave the figures of the runs without bypass ("CI over its CPU budget"), and to keep it off in the sleep benches.


Active power over its limit with the cells' layout
--------------------------------------------------

Every kit standard cell was simulated from the kit's SPICE, which has no junction areas and no wiring. Taken from its layout, extracted with capacitance, bench power gave 1.352 mW at tt on the netlists of commit 305a905 against 1.136 mW, and its program, words 0, 1 and 2 in turn, moved 1.33 address bits a port a cycle. Three programs that flip every written bit and every RDATA bit in every cycle were then run at tt on commit 86b4085, each by ``signoff sim signoff/regfile.toml power --corner tt`` in a copy of the project whose power.vec ``python3 benches/stimulus.py build/vectors --power-program NAME`` had typed out: spread (words 0, 15, 8, 3 and 14 in turn, three or four address bits a port a cycle) gave 1.418 mW, counting (each word written with its inverse while the next is read) 1.380 mW, and complement (writes between words 5 and 10, reads between words 3 and 12, four bits a port a cycle, half of WDATA moving) 1.315 mW. Bench power runs spread. Bench power_split, outside CI, put 0.418 mW in the sixteen columns, 0.227 mW in the 78 kit delay cells of the input hold delays, 0.149 mW in the replica row and the SAE drivers, 0.145 mW in the 26 dlxtn_1 input latches, 0.133 mW in the write drivers, 0.132 mW in the clock gates and buffers, and 0.056 mW in the sequencer, whose flip-flops were clocked in every cycle with nothing to do.

Four changes were made, none of them in the drawn column. Each input's three delay cells became one own cell, rf_hold_delay, two inverters of l = 2.5 um nfets and 0.9 um pfets between minimum ones. Driving a latch input alone at every corner, it was as slow as the three cells or slower at ff_hot, fs_hot and ff at -40 C (1.25 against 1.08 ns at ff_hot), faster at ss_cold and sf_cold, and took 93 fJ against 215 fJ for a rise and a fall at tt. Each dlxtn_1 became an own latch, rf_latch, a transmission gate and a clocked feedback inverter on LCLK and a complement LCLK_B from an always-on nand2_4, which in a deck of one latch at tt, with its clock and its data moving in every cycle, took 35 fJ a cycle against 79 fJ, the clock drivers' own energy left out. The sequencer's clock gate now also stays shut while the sequencer is awake with SLEEP low, through a mux2i_1 of READY_S and ASLEEP_S under SLEEP in place of the nand2_1, and one clkinv_16 drives SAE in place of two. With the first, third and fourth changes bench power gave 1.2005 mW at tt, and with all four 1.109 mW, with 0.417 mW in the columns, 0.104 mW in the hold delays and 0.035 mW in the latches (power_split). On the same circuits counting gave 1.084 mW and complement 1.032 mW. The kit's delay cells, which ran twice as fast at ss as they should (the dlygate4sd3_1's pfet model), are gone from the input paths, and the setup table of the datasheet was measured on the old input stage.

Sleep point that dynamic gmin stepping lost with the cells' layout
------------------------------------------------------------------

With the cells' extracted layout, the wake phase of bench macro at tt and fs_hot found its sleep point only by true gmin or source stepping after ngspice's dynamic gmin stepping had failed, which the bench counts as a failed run. The netlists of commit 305a905 did the same at tt, and so did the present ones with every kit cell from its plain SPICE, while those of 305a905 with plain cells converged. Swapping cell types between the two views on 305a905 moved the failure with no single cell behind it, and holding VSS_P, the sense latches' inner nodes or every sense latch on one side, gmin factors of 3 and 100, 1000 Newton steps, tighter or looser tolerances, a shunt of 1e15 Ohm on every node and the solver without KLU did not bring dynamic gmin stepping through. The gated periphery sits at 0.36 V of supply with its nfets' sources 1.4 V above their bodies, so its nodes are set by leakage and move steeply as gmin falls. The bench now takes each sleep point in two runs: a first one whose operating point may come from any of ngspice's steppings, and the deck itself, which starts from that point's node voltages as nodesets and must converge from them with no stepping failure. At tt the deck's own operating point then converged at once, with VSS_P at 1.438 V as in the first run. Bench wake at ff, 1.98 V, -40 C, a plain deck that signoff judges, reached its sleep point by no stepping, and ngspice's transient fallback had not finished after signoff's 30 minutes in the CI run of commit cf9b898, so row wake_peak_current (stretch) is not measured and stands in signoff/pending. The same two runs, tried there with bench wake as a command bench, found no first solve either (stopped after 15 minutes in its transient fallback) and were not kept.

CI over its CPU budget with the cells' layout
---------------------------------------------

The CI run of commit cf9b898, the first with every kit cell from its extracted layout, took 294.0 CPU-minutes (289.4 user, 4.6 system) and 4395 s on five cores, against 148.5 CPU-minutes for commit c01f9c3 with the plain netlists. By the times of its run folders bench macro took about 112 minutes over its five corners (28 at sf_cold, 23 at tt and ff_hot, 19 at ss_cold and fs_hot) against 60.5, bench model about 29, the margin bench about 30, bench macro_duty 16, bench hold_skew 14, bench power 11, and bench wake at ff, -40 C its full 30 minutes without a figure. The extraction gives every kit device its junction areas and every cell a dozen or more wiring capacitors, and the wake phase of bench macro solves its sleep point in a first run of its own. Bench wake's runs were then stopped after 15 minutes, and are stopped after 10 since bench read_setup joined CI. During that run an ngspice run of another deck, started outside CI on the same machine, ran beside it for part of the time and shared its cores and memory. The CI run of commit 73d7e82, with the 15-minute limit, nothing else running and the same circuits and figures, took 191.4 CPU-minutes (187.5 user, 3.9 system) and 2993 s on five cores, within the budget, with bench macro at 12.8 to 18.0 minutes a corner by the times of its run folders. Bench macro at tt, run by ``signoff sim`` beside up to six other ngspice runs of whole-macro decks, took 17.1 minutes (8.2 for the entry, 3.3 for the first solve of the sleep point, which fell back from dynamic to true gmin stepping, and 5.6 for the wake). A first solve by source stepping alone took 53 s at tt and ff_hot and reached the same node voltages at tt, but failed at ss_cold and sf_cold, where dynamic gmin stepping takes about 33 s, so it was not kept. Five copies of the first 60 ns of the entry side by side took 100 s each, against 77 s with two, so the CPU time of a run grows by about a third when five run together. The CI run of commit 08fee15, whose bench sleep runs 5 ms, took 180.2 CPU-minutes (176.4 user, 3.7 system) and 2872 s,. The CI run of commit 98e3f35, which changed only documents, took 217.6 CPU-minutes (213.6 user, 4.0 system) and 3365 s, with every bench, the column's included, about a fifth longer than in the run of 08fee15 and nothing else of this work on the machine. The CI run of commit c68c7fb, which changed only signoff/pending and documents, took 203.1 CPU-minutes (198.9 user, 4.2 system) and 3169 s. The four runs on the same circuits thus spread from 180.2 to 217.6 CPU-minutes around the budget of 200, so the item stays in signoff/pending. On two cores the slowest of them would take about 110 minutes, near the 120 that CI allows.

Sleep current taken before VSS_P had settled
--------------------------------------------

With every kit cell from its extracted layout, ngspice found the sleep point of bench sleep at tt only by its transient fallback, after dynamic gmin, true gmin and source stepping had failed. The fallback runs 10 us of transient from its own start and left VSS_P at 1.334 V, and the bench averaged the current over 100 to 200 ns after it, so row sleep_current gave 5.99 nA in the CI runs of commits cf9b898 and 73d7e82, and in that of 73d7e82 signoff noted that an operating point had converged only by the transient fallback. Nodesets at that point did not bring the deck's own operating point through: ngspice fell back to dynamic and then true gmin stepping from zero. The same deck run for 5 ms took VSS_P to 1.428 V at 1 ms and 1.435 V at 5 ms, moving by -0.34 mV over the last millisecond, in 7 s of transient, and the current averaged over the last 100 us was 4.38 nA (``signoff sim signoff/regfile.toml sleep --corner tt,ff_hot`` on commit 08fee15). The sleep point of bench macro's wake phase at tt, a true operating point with the sequencer through d_cosim, had VSS_P at 1.438 V. Bench sleep now runs for 5 ms and prints the drift of VSS_P over its last millisecond. At ff_hot, where dynamic gmin stepping finds the point, VSS_P stayed at 1.6245 V and the current moved from 1911.6 to 1911.8 nA.

Design failures
===============

Each failure below was met in simulation while the macro was brought up. The cause and the fix are given, and the run that showed it.

Input latches caught the next cycle's values
--------------------------------------------

The first whole-macro run at tt read every word one cycle early, and the write-only cycle before the first read fired the sense latches. The input flip-flops of the bench change their outputs about 0.3 ns after the clock edge, while the input latches of the macro closed about 0.4 ns after it (clock buffer, clock gate, latch clock buffer and the latch's own inverter), so the latches took the new address, data and enables. The latch clock now has a gate of its own on the always-on clock, without the buffer, and every synchronous input passes a sky130_fd_sc_hd__clkdlybuf4s50_1 ahead of its latch. The hold buffer adds 0.27 ns (ff_hot) to 0.62 ns (ss_cold), which comes out of the 5 ns low phase in which the decoders settle.

Cells at their metastable point in the sleep point
--------------------------------------------------

The wake phase of the macro bench at tt lost 128 bits although the entry had lost none. The sleep point was taken with nodesets on the cells, but ngspice's dynamic gmin stepping discards nodesets, and with the periphery floating many cells settled with Q and QB both near 0.83 V. They resolved at random on the first wordline activity. The cells are now held with .ic through the operating point and released for the transient, which keeps the entry's voltages without forcing the gated domain. The sense and SR latches, which sit on VSS_P and hold nothing across sleep, keep nodesets.

Sense reference moved by the latches' kick
------------------------------------------

Each StrongARM latch draws 2 to 3 fC from VREF when SAE rises. Sixteen latches on the first 200 fF of decoupling would step VREF by about 0.25 V, far more than the read-1 margin can spare. The decoupling is now a 30 um by 30 um MIM capacitor of about 1.8 pF.

Bitline kickback above its aim
------------------------------

The StrongARM input pair pulls a floating RBL down by 144 mV (ss_cold) to 260 mV (ff_hot) as SAE rises, against an aim of 30 mV. Three attempts (a plain pair, matched dummies on SAE, dummies on a delayed SAE) did not bring it under 155 mV, because a pair with a 3 sigma offset under 50 mV needs 2 to 3 fF of gate, whose channel charge on about 18 fF of bitline is well over 30 mV. The kick shifts the read-1 trip point by 70 to 100 mV and is carried in the read margin, which is measured with it.

A sleep deck that ran twice
---------------------------

A plain deck with .meas lines and a .control block that also said run was simulated twice in one ngspice process. The second run could not restart the Icarus image behind d_cosim, so the sequencer's outputs were lost. Decks that only measure now have no .control block, and the decks that write waveforms keep their measures inside it.

Whole-macro runs out of memory in CI
------------------------------------

The first whole CI run lost the macro bench at tt, ff_hot and fs_hot, whose ngspice processes the kernel killed for memory while other benches ran beside them. A whole-macro ngspice run holds about 3.4 GB, because every kit device instance carries its own copy of the kit's model cards, and signoff starts one run on every core. make check now gives signoff only as many cores as the memory holds whole-macro runs (six on a machine with 24 GB), through taskset.

Read-0 margin search that found no decision
-------------------------------------------

The first 30-sample margin run gave no value in 22 samples. Read-0 discharges RBL fully by the sense instant, so a bracket around RBL put VREF near 0 V, where the VREF side of the pair barely conducts and the latch had not decided 60 ps after SAE. Read-0 is now searched between VDD/2 and the nominal VREF, and the decision is taken 250 ps after SAE, when the latch has resolved. A read-0 that is still right at VDD/2 is reported with read0_at_floor, and its margin then counts as the nominal VREF less VDD/2, which is never more than the true margin.

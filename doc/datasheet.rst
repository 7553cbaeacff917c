rf16x16 register file
=====================

rf16x16 is a 16-word by 16-bit register file for the scratch registers of a small processor core on SKY130. It has one write port and one read port, both synchronous to the rising edge of CLK at 100 MHz, and a sleep mode that keeps the contents. The array of 8T cells stays on VDD and VSS at all times. Every other block (decoders, write drivers, sense latches, clock tree) returns to a virtual ground, VSS_P, which an nfet_01v8 footer connects to VSS. In sleep the wordlines are clamped and the footer opens, so the periphery stops leaking while the cells keep their data. On wake a weak finger of the footer discharges VSS_P before the main switch closes, which bounds the inrush current, and the first access is accepted two cycles after SLEEP is sampled low.

Figures in this datasheet come from one CI run, named in `Electrical characteristics`_, unless a table names another run. Each figure says whether it comes from the transistors with the drawn read column extracted (marked extracted), from the schematic, or from the timed model.

Block diagram
-------------

.. code-block:: text

      WE WADDR WDATA   RE RADDR          CLK               SLEEP  RST_N
           |              |               |                  |      |
      hold delays and input latches    always-on          hold delay |
      (open while CLK is low,          clock buffer           |      |
       WE and RE gated by READY)          |      \        sleep sequencer
           |              |          clock gates   \      behind its own
      write predecode  read predecode  (ACTIVE)   sequencer  clock gate
           |              |               |       clock gate   |  |  |
      16 nand3 (WL_EN)  16 nand3 (WL_EN)  +-- PCH_B            |  |  READY
           |              |               +-- SAE replica row  |  RDATA_EN
      32 always-on NOR2 (WL_B, CLAMP) -> WWL, RWL  <-- CLAMP --+  |
           |                                                      |
      16 columns: 16 8T cells, RBL precharge, sampled VREF,       |
      StrongARM latch, SR latch; 16 write drivers on WBL, WBLB     |
           |                                                      |
      RDATA valid flag and isolation (always on) -> RDATA[15:0]   |
      periphery on VSS_P -- footer: weak finger, main switch <----+ WEAK_ON, MAIN_ON

The blocks are listed below. Own cells are hand-written SPICE subcircuits with junction areas on every device, and the logic blocks are sky130_fd_sc_hd cells at transistor level.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Block
     - Source
     - Devices
   * - 8T cell
     - cells/rf_bitcell.spice
     - 6T write core at minimum size (0.42 um pull-ups and pull-downs, 0.55 um write access) and a two-device read stack of nfet_01v8 0.64/0.15 um
   * - Read-bitline precharge
     - cells/rf_precharge.spice
     - pfet_01v8 from RBL to VDD, gate PCH_B
   * - Write driver
     - cells/rf_write_driver.spice
     - two inverters on VSS_P driving WBL and WBLB
   * - StrongARM latch and SR latch
     - cells/rf_sense.spice
     - nfet_01v8 input pair 1.5/0.30 um on RBL and the column's sampled reference VREF_L, clocked tail, cross-coupled pair, four reset devices, SR latch and output buffer
   * - Sampled reference
     - cells/rf_reference.spice
     - pfet_01v8 switch 1.0/0.15 um from VREF to VREF_L, gate PCH_B, and an nfet_01v8 capacitor 2/0.7 um that holds VREF_L through the high phase
   * - Sense timing replica
     - cells/rf_replica.spice
     - four read stacks of the cell, each storing 0, on a replica bitline with the column's precharge device, at the far end of a replica wordline that carries sixteen access gates and the wire of sixteen columns like a real row, driven by an rf_wordline from a nand3_1 on RWL_EN1
   * - Footer
     - cells/rf_footer.spice
     - weak finger nfet_01v8 4/0.15 um, main switch 200/0.15 um in 40 fingers
   * - Wordline driver and clamp
     - cells/rf_wordline.spice
     - always-on NOR2 of WL_B and CLAMP, 3 um series pull-up
   * - Read column
     - layout/rf_column.tcl
     - 16 cells, the precharge, the sampled reference and the StrongARM latch, drawn in Magic from the kit's generators, 4.4 by 94.985 um
   * - Top level
     - netlist/rf16x16.spice
     - decoders, latches, clock tree, sense-enable replica and driver, write-pulse chain, sequencer buffers, RDATA valid flag and isolation, 16 columns and the footer (typed out by netlist/gen_netlist.py)
   * - Sleep sequencer
     - rtl/rf_sleep_sequencer.sv
     - 13 flip-flops after synthesis on sky130_fd_sc_hd

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - always on
     - Rising-edge clock, 100 MHz, duty cycle 45 to 55 %. It must keep running through the rise at s+2 of a sleep entry and may stop low after that rise. Input capacitance about 5.6 fF at tt by the kit's Liberty.
   * - WE, WADDR[3:0], WDATA[15:0]
     - input
     - gated
     - Write port, sampled at the rise of CLK where READY is high
   * - RE, RADDR[3:0]
     - input
     - gated
     - Read port, sampled at the rise of CLK where READY is high
   * - RDATA[15:0]
     - output
     - always on
     - Valid t_access after the rise that accepts a read and held until the next read. Low from the falling edge after s+1 of a sleep entry, and after a wake or an entry turned back at s+2 until the sense instant of the first read (`RDATA after a wake`_).
   * - SLEEP
     - input
     - always on
     - Sleep request, sampled at the rise of CLK, with the setup and hold of `Setup and hold`_. Its entry needs 2.847 ns of setup at ss_cold, over the 2 ns of the plan's port table.
   * - RST_N
     - input
     - always on
     - Sequencer reset, asserted asynchronously. The reset state is asleep. It may be asserted only at power-up or while the macro is asleep, and it must be released while SLEEP is high.
   * - READY
     - output
     - always on
     - High at every rise of CLK where an access is accepted. It changes only at falling edges.
   * - VREF
     - analog input
     -
     - Sense reference, 0.8 x VDD through 1 kOhm, decoupled on the macro by a 30 by 30 um MIM capacitor (about 1.8 pF), and sampled onto each column's VREF_L while CLK is low. It may be switched off in sleep (see `Reference`_)
   * - VDD, VSS
     - supply
     -
     - 1.62 to 1.98 V, -40 to 100 C

Operation
---------

Address, data and enables pass a hold delay, rf_hold_delay, of two long-channel inverters between minimum ones, and then latches of a transmission gate and a clocked feedback inverter, rf_latch, that are transparent while CLK is low, so the predecoders and the row stages settle before the rise. WE and RE are ANDed with READY ahead of their latches, so exactly the accepted accesses run. In the high phase the read wordline of the addressed word rises and the precharge is off. A replica read row, which rises with the read wordlines, discharges a replica bitline through four read stacks of the cell, and a nand3_4 and a clkinv_16 then fire SAE, which lets the StrongARM latches compare each RBL with the VREF that its column sampled in the low phase. An SR latch holds each result through the low phase, in which every wordline is low, RBL is precharged and the StrongARM latches reset. The write wordline is high only in the high phase, up to the end of the write-pulse chain.

A read and a write in one cycle are allowed. A read and a write of the same word in one cycle return undefined data on RDATA, and the word takes the written value. WE and RE are ignored at every rise where READY is low.

.. code-block:: text

   edge     1           2           3
   CLK      /‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____
   READY    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   RE       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
   RADDR    =A=X=== B ====X=====================
   WE       __/‾‾‾‾‾‾‾‾‾‾‾\_____________________
   RDATA    =====X== A =======X== B =============
            |<-->|        |<->|
           t_access        RDATA keeps B after
                           rise 3 (no read)

   Rise 1 accepts a read of word A, rise 2 a read of word B and a write, and rise 3 no
   access. Inputs are launched after each rise by the core's flip-flops.

Inputs are launched by a core's flip-flops at one rise and sampled at the next. The hold delays let the macro's CLK lag the core's flip-flops by 0.5 ns and more (row hold_skew), and because such inputs wait at the closed latch, the added delay costs no read access.

Sleep sequence
--------------

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Edge
     - Entry (SLEEP sampled high at s)
     - Wake (SLEEP sampled low at w)
   * - s or w, rise
     - The access accepted at s runs
     - WEAK_ON rises
   * - s, fall
     - READY and ACTIVE fall
     -
   * - +1, rise
     - CLAMP rises
     - MAIN_ON rises
   * - +1, fall
     - RDATA_EN falls
     - CLAMP falls, and ACTIVE, READY and RDATA_EN rise
   * - +2, rise
     - MAIN_ON and WEAK_ON fall
     - First access accepted

.. code-block:: text

   edge     s       s+1     s+2             w-1     w       w+1     w+2     
   CLK      /‾‾‾\___/‾‾‾\___/‾‾‾\___        /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
   SLEEP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________
   READY    ‾‾‾‾\_______________________________________________/‾‾‾‾‾‾‾‾‾‾‾
   CLAMP    ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
   RDATA_EN ‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________/‾‾‾‾‾‾‾‾‾‾‾
   WEAK_ON  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   MAIN_ON  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾

   The CLK column left blank may hold any number of stopped cycles. The read accepted at s is
   delivered up to the fall after s+1, and RDATA stays low from then until the sense instant of
   the first read after the wake, which is accepted at w+2.

An entry turns back when SLEEP is sampled low before it completes. Sampled low at s+1, CLAMP never rises and RDATA_EN never falls, READY and ACTIVE rise at the falling edge after s+1, and the first access is accepted at s+2. Sampled low at s+2, the footer stays closed, CLAMP falls and READY, ACTIVE and RDATA_EN rise at the falling edge after s+2, and the first access is accepted at s+3. RDATA stays low from the fall after s+1 until the first read after the turn-back. A wake, once started, runs to its end and samples SLEEP again at its first accepted edge. The sequencer's always-on clock gate passes CLK only while SLEEP is high and the sequencer is not asleep, or while SLEEP is low and READY is low, so its flip-flops switch only at the edges of an entry or a wake.

RDATA_EN falls one cycle after READY, so a read accepted at s is still delivered to a core that captures RDATA at s+1.

RDATA after a wake
~~~~~~~~~~~~~~~~~~

The SR latches that hold each column's last result sit on VSS_P and lose their word in sleep, and settle to any state as VSS_P comes down. RDATA therefore passes an always-on valid flag, three nand2_1 on VSS, which RDATA_EN clears while it is low and the first SAE after it sets. From the rise of RDATA_EN until the first read, RDATA is low, whatever the sense latches hold. The flag rises with that read's SAE, about one decision time before the sense latches take the new word, so a bit that reads 0 can show the latch's old state as a pulse within the read's access time. In bench wake at ff, 1.98 V, -40 C on the netlists of commit 3c2cb1e, with every SR latch held at one through the sleep point, RDATA0 stayed at 0.0 V from the release to the first read and then rose to VDD for 0.25 ns, 1.0 to 1.25 ns after the rise at w+2, before it settled at 0. Like any read, the first read's data are valid t_access after its rise. The same holds after an entry that turns back at s+2. An entry that turns back at s+1 never lowers RDATA_EN, so RDATA keeps the word read at s. While the sequencer sleeps with SLEEP high, an always-on clock gate (sky130_fd_sc_hd__dlclkp_1) stops its clock, and the periphery's clock is gated by ACTIVE at the pin, so a CLK that keeps running in sleep toggles only the inputs of those two gates. RST_N asserted while awake switches CLAMP, MAIN_ON and WEAK_ON at once and can corrupt a word being written, so it is restricted to power-up and sleep. The sequencer's reset is released without a clock edge only while SLEEP is high, because the clock gate then holds the sequencer's clock stopped, so RST_N must be released with SLEEP high.

Timing
------

Read access
~~~~~~~~~~~

Read access runs from the CLK rise at the pin (50 % of VDD) to the last RDATA bit settled at 50 % of VDD into the bench load of a sky130_fd_sc_hd__inv_2, the worst over every bit of seven reads. Each read changes every address bit and flips every RDATA bit: words 15, 0, 5, 10 and 5 in turn after a read of word 0, so rows 0 and 15 at the ends of the column and of the decoder and rows 5 and 10, whose address bits move the other way round, are all read, with a write in most cycles. Then words 15 and 0 are each read in the cycle after a write of their inverse, which flips every bit of the word just before its read. The limit is 4.0 ns at ss, 1.62 V, -40 C.

The timed model writes read access as the sum of the stages of the read path, each a block simulation at the same corner:

    t_access = max(t_clock_wordline + C_RBL x dV / I_read, t_sense_enable) + t_latch + t_output

t_clock_wordline runs from CLK to the read wordline at 50 %. The bitline term is the time that the read current takes to pull RBL down by dV = 0.4 x VDD, where the latch sees a read-0 as far from VREF (0.8 x VDD) as a read-1. I_read is the current of a selected cell that stores 0 with RBL held at the middle of that swing, and C_RBL is a 20 uA test current times the time that it takes to pull an idle, precharged RBL through the same swing. t_sense_enable runs from CLK to SAE, which the replica read row fires. The latch decides at the later of the developed bitline and SAE. At every corner SAE comes later, so the replica sets the read access and the bitline term sets how much time the bitline has to spare. t_latch runs from SAE to DOUT with RBL held at a read-1 level (VDD) and at a read-0 level (0.6 x VDD), whichever decides later, and t_output is the isolation AND into the bench load.

The terms and both read accesses at each corner come from bench model in the CI run named under `Electrical characteristics`_. The block decks use the extracted column for the two sensed columns and for C_RBL and I_read, and the schematic devices of the other fourteen columns with their extracted wiring. The transistor figure is a whole-macro run with the sequencer in d_cosim of bench read's program without its two rewritten words, so every bit rises and falls. The model runs in Icarus with the block figures as its parameters.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to RWL (ns)
     - CLK to SAE (ns)
     - C_RBL (fF)
     - I_read (uA)
     - dV (V)
     - Bitline (ns)
     - Latch (ns)
     - Output (ns)
     - Model (ns)
     - Transistors (ns)
     - Difference (%)
   * - tt
     - 0.944
     - 1.335
     - 27.0
     - 166.3
     - 0.720
     - 0.117
     - 0.560
     - 0.145
     - 2.040
     - 2.104
     - 3.02
   * - ss_cold
     - 1.529
     - 2.167
     - 27.6
     - 118.9
     - 0.648
     - 0.150
     - 0.888
     - 0.243
     - 3.298
     - 3.442
     - 4.18
   * - ff_hot
     - 0.736
     - 1.041
     - 26.3
     - 218.0
     - 0.792
     - 0.096
     - 0.415
     - 0.103
     - 1.559
     - 1.589
     - 1.88
   * - sf_cold
     - 1.305
     - 1.836
     - 26.0
     - 167.8
     - 0.648
     - 0.101
     - 0.707
     - 0.232
     - 2.775
     - 2.869
     - 3.28
   * - fs_hot
     - 0.845
     - 1.199
     - 27.8
     - 160.5
     - 0.792
     - 0.137
     - 0.513
     - 0.119
     - 1.831
     - 1.877
     - 2.45

The largest difference, 4.2 % at ss_cold, was not traced to one term by simulation. Note that the latch term is taken with RBL held by the bench, so it sees none of the kick that the pair puts on a floating RBL. SAE comes after the developed bitline at every corner, 0.21 to 0.49 ns later, since the replica wordline carries the load of a real row. Bench read, which the read_access row judges, runs the same reads and the two rewritten words at ss_cold and gave 3.442 ns.

The planted circuit fault read_enable_late connects the buffers of the read wordline enables to the second cell of the write-pulse chain instead of GCLK. With it, bench read gave 4.862 ns at ss_cold in the CI run, over the limit of 4.0 ns, and bench model at ss_cold on a copy of commit 0e63d16 with the fault applied (``signoff sim signoff/regfile.toml model --corner ss_cold``, outside CI) moved the model's CLK to RWL term from 1.529 to 2.948 ns and its CLK to SAE term from 2.167 to 3.584 ns, and the model gave 4.711 ns against 4.901 ns on transistors (3.88 %).

Setup and hold
~~~~~~~~~~~~~~

Setup and hold are given at the pins, with CLK and the input taken at 50 % of VDD. An input passes if the cycle does what it does with the input stable for the whole cycle, with no clock-to-effect delay (CLK to the selected wordline, to SAE, to the written cell or to the sequencer's flip-flops) more than 10 % longer and no wrong wordline above 0.3 VDD. A negative hold means that the input may change before the rise. The figures come from runs outside CI on 2026-12-28, on decks of each input path with their real loads (transistors, extracted column, every kit cell from its extracted layout), in both directions of the input, on the netlist of commit 303e184. Address bits 0 and 1 and WDATA bit 0 were run, the latest bits of each bus, since every WDATA bit has the same cells and loads. The testbench and each case are described in the document Input setup and hold. The figures are the setup and hold checks of the timed model, which takes the worst of the corners and checks a negative hold as zero. Row setup_reads runs the whole macro's reads at ss_cold and sf_cold with RADDR and RE changing at their checks (`Reads at the model's setup checks`_).

.. list-table::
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

Every input is sampled in a window of at most 125 ps that lies 1.7 to 2.9 ns before the CLK rise at ss_cold and sf_cold and 1.0 to 1.3 ns before it at ff_hot, so the hold is strongly negative. A core that launches every input from a flip-flop on the CLK edge before the one that samples it meets these figures with the cycle to spare. The macro's clock may lag the core's flip-flops by 0.5 ns and more (row hold_skew). RST_N is asynchronous and is not timed against CLK.

Reads at the model's setup checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row setup_reads runs the reads of bench read at ss_cold and sf_cold with RADDR and RE changing 0 to 50 ps earlier than the model's checks require, every other input from a flip-flop on the edge before, and counts the bits of RDATA that are wrong 0.3 ns before the next edge. The CI run that gave the other figures of this datasheet did not have this row. In the CI run of commit 516425f the macro read every bit right at ss_cold (RADDR 2.224 ns and RE 2.341 ns before the rise) and at sf_cold (2.204 and 2.347 ns), and in runs of ``signoff sim`` at the checks that the model held before, it lost 120 and 72 of the 128 bits (Input setup and hold, "Reads at the model's checks").

Electrical characteristics
--------------------------

All figures in this table come from one CI run, ``bash .ci/run`` on a clean clone of commit 08fee15 made by ``mktemp -d`` with an empty HOME, on 2026-12-28, with signoff on five cores. Every figure is from ngspice on transistors, with the read column and every kit standard cell as its layout's extraction (capacitance only), and every other block as its schematic with junction areas and estimated wire loads. Its benches let ngspice bypass the devices that hold still once the operating point is found.

.. list-table::
   :header-rows: 1
   :widths: 26 16 18 40

   * - Parameter
     - Corner
     - Limit
     - Figure
   * - Read access, clock to data valid
     - ss_cold
     - at most 4.0 ns
     - 3.442 ns, SAE 0.311 ns after the last read-0 RBL has fallen by 0.4 VDD
   * - Read access, whole macro (bench model)
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 
     - 2.104, 3.442, 1.589, 2.869, 1.877 ns
   * - Timed model against the transistors
     - all five
     - at most 10 %
     - 1.88 to 4.18 %
   * - Function, checkerboard and inverse written, read, slept and woken
     - all five
     - 0 bits lost
     - 0 at each corner, 0 lost at the end of the entry
   * - RDATA held through an idle and a write-only cycle
     - all five
     - 0 bits lost
     - 0 at each corner
   * - Read margin, worst of read-0 and read-1, less 3 sigma of offset
     - ff_hot, 30 samples
     - at least 100 mV
     - 294.8 mV (mean 364.3 mV, sigma 23.2 mV, 319.1 to 410.7 mV by sample, set by read-1 to within the search's 8 mV; read-0 decided right with VREF at 1.042 V in every sample, so at least 542 mV)
   * - Wake, SLEEP release to first correct read
     - ss_cold
     - at most 40 ns
     - 32.807 ns, from VSS_P at 0.695 V
   * - Entry withdrawn after one or two sampled edges, release to first correct read
     - ss_cold
     - at most 40 ns
     - 22.846 and 22.834 ns
   * - Peak supply current during wake (stretch)
     - ff_hot at -40 C
     - at most 5 mA
     - not measured, because no operating point of the sleep point was reached at ff, -40 C (the kit cells' plain netlists gave 2.449 mA)
   * - Sleep current, CLK stopped
     - tt
     - at most 100 nA
     - 4.38 nA after 5 ms in sleep, VSS_P at 1.435 V
   * - Sleep current, CLK stopped (stretch)
     - ff_hot
     - at most 2000 nA
     - 1911.8 nA after 5 ms in sleep, VSS_P at 1.625 V
   * - Sleep current, CLK running at 100 MHz (stretch, own row)
     - tt
     - at most 2000 nA
     - 1451.6 nA
   * - Active power, one read and one write per cycle at 100 MHz, on the spread program below
     - tt
     - at most 1.2 mW
     - 1.109 mW
   * - Function with CLK high for 55 % of the period
     - ss_cold
     - 0 bits lost
     - 0 (45 and 55 % at all five corners outside CI on the kit cells' plain netlists, see the document Crossing runs)
   * - Bits lost with the macro clock 0.5 ns or more behind the core's flip-flops
     - ff_hot, fs_hot
     - 0 bits lost
     - 0 at both, with the clock 0.786 and 0.873 ns behind
   * - Read column alone (column configuration)
     - tt, ss_cold, ff_hot
     - 0 bits lost
     - 0 at each corner, DRC clean, LVS matched

On the spread program words 0, 15, 8, 3 and 14 are written in turn, each with the complement of the word written before it, and each is read in the cycle after its write, so both addresses change in three or four bits, every write flips its word and every RDATA bit toggles in every cycle. Power is the macro's own supply current times VDD over eight such cycles. A core with other traffic draws less: on the same circuits, bench power gave 1.084 mW with the words counting up, each written with its inverse while the next is read, and 1.032 mW with the writes between words 5 and 10 and the reads between words 3 and 12 (``signoff sim signoff/regfile.toml power --corner tt`` on commit cf9b898, outside CI, power.vec typed out by ``benches/stimulus.py --power-program``).

At tt ngspice reaches the sleep point of bench sleep only by its transient fallback, which signoff notes in its log, so the bench holds the macro in sleep for 5 ms, by which VSS_P has settled to within a millivolt a millisecond, and takes the current over the last 100 us (Design failures, "Sleep current taken before VSS_P had settled").

The sleep sequencer's own figures come from the same run. Its self-checking testbench around the timed model (reset, wake, accesses, every turn-back of the entry, sleep, wake and a March C- over six data backgrounds) reported 0 failed or unreached checks, the reset test 0 unknown outputs, and the stock OpenROAD flow on sky130hd 0 routing violations with a worst slack of 0.072 ns for setup and 0.327 ns for hold over the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) libraries with a 5 % derate. The four planted faults were caught: a via left out between the read stacks and RBL by LVS, the read wordline enables taken from the second cell of the write-pulse chain by read_access (4.862 ns), the replica row enabled from the same cell by read_access (4.547 ns), and a sequencer that closes the main switch a cycle late by the sequencer testbench (45 failed checks).

Active power by block
---------------------

The split below comes from bench power_split, outside CI, which runs bench power's spread program at tt on a copy of the macro, typed out by benches/power_split.py, in which each block draws from a supply of its own. The run was ``signoff sim benches/crossings_regfile.toml power_split --corner tt`` on the netlists of commit cf9b898, with every kit cell from its extracted layout, and its total is bench power's figure.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Power (mW)
   * - Columns: cells, precharge, sampled reference and sense latch
     - 0.417
   * - Clock gates and buffers (GCLK, LCLK and LCLK_B, PCH_B, read wordline enables)
     - 0.143
   * - Write drivers
     - 0.134
   * - Replica row and SAE drivers
     - 0.129
   * - Input hold delays (rf_hold_delay)
     - 0.104
   * - Write-pulse chain and write wordline enables
     - 0.050
   * - Input latches (rf_latch) and READY gates
     - 0.035
   * - Predecoders and row gates
     - 0.035
   * - Wordline drivers
     - 0.030
   * - Valid flag, RDATA_EN buffer and RDATA isolation
     - 0.030
   * - Other always-on cells
     - 0.003
   * - Sequencer, synthesized, at transistor level
     - 0.00001
   * - Total
     - 1.109

Sleep current by block
----------------------

The split below comes from bench sleep_split, outside CI, which simulates the sleep point of bench sleep on a copy of the macro whose sequencer and always-on cells draw from supplies of their own. The runs were ``signoff sim benches/crossings_regfile.toml sleep_split --corner tt`` and ``--corner ff_hot`` on the netlists of commit 041258c, with CLK stopped, gmin at 1e-15, the extracted column and the kit's standard cells from their SPICE, without junctions or wiring. That commit had no and2_1 at the clock pin, so the split leaves out that one always-on gate. Its totals were within 1 % of bench sleep at tt on the same netlists. The split was not run again on the present circuits with the cells' extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Block
     - tt (nA)
     - ff_hot (nA)
   * - Array and periphery junctions
     - 3.80
     - 1696.8
   * - Always-on cells (input and output buffers, clock gates, wordline NOR2, RDATA isolation)
     - 0.26
     - 171.8
   * - Footer (gated periphery through the open switch)
     - 0.15
     - 23.0
   * - Sequencer, synthesized, at transistor level
     - 0.15
     - 12.8
   * - Total
     - 4.36
     - 1904.5
   * - VSS_P in sleep
     - 1.412 V
     - 1.609 V

The array dominates, so a lower sleep current at ff_hot needs longer cell devices. A run with cell pull-ups and pull-downs of 0.18 um on the schematic column gave 544 nA at ff_hot and was not adopted, because the cell would have to be drawn again.

Sleep with CLK running
----------------------

A core that keeps CLK running while the macro sleeps adds the switching of the gates that the clock still reaches. CLK is gated with ACTIVE by an always-on and2_1 at the pin, ahead of the clock buffer, and the sequencer's clock gate (dlclkp_1) takes CLK from the pin too, so in sleep only the inputs and first stages of those two gates switch. In the CI run named above the macro drew 1451.6 nA at tt with CLK running at 100 MHz, against 4.38 nA with CLK stopped. That figure is the macro's own supply. The CLK pin, the and2_1 input and the dlclkp_1 clock pin, is about 5.6 fF at tt by the kit's Liberty, which the core's clock driver charges from its own supply, about 1.0 uA more at 100 MHz and 1.8 V. Before the gate at the pin was added, the same bench gave 3622 nA, with about 2.1 fF at the pin, and a clkbuf_1 in place of the clock buffer gave 2318 nA (Design failures, "Clock running in sleep above its stretch limit"). CLK must still run through the rise at s+2 of an entry.

Reference
---------

VREF is supplied by the core at 0.8 x VDD. Every figure of this datasheet was measured with it from an ideal source through 1 kOhm, with the MIM capacitor of about 1.8 pF on the macro, so the source's time constant is about 1.8 ns. Each column samples VREF onto its own VREF_L while CLK is low, through a pfet switch onto an nfet capacitor, and the sense pair compares RBL with VREF_L in the high phase. The pair kicks VREF_L as SAE rises and takes the charge back as it falls, so VREF delivers little net charge. In bench power at tt (one read and one write in every cycle, on the spread program) the source gave 0.044 uA on average over eight cycles in the CI run, 0.44 fC a cycle.

The window below is the range of VREF over which the reads stay right at 3 sigma of the sense offset, from bench margin: the highest VREF at which read-1 still passes (the nominal VREF plus the mean less 3 sigma of the read-1 margin) and the lowest at which read-0 does (the nominal VREF less the mean less 3 sigma of the read-0 margin). The search of bench margin stops read-0 once it is right further from the nominal VREF than read-1's trip, or at 0.5 V, so where some samples stop there the low end is an upper bound and is given with "at most". The ff_hot figures come from the 30 samples of the CI run named under `Electrical characteristics`_, and the others from 10 samples at each corner outside CI (``signoff sim signoff/regfile.toml margin --corner tt,ss_cold,sf_cold,fs_hot --samples 10``) on the working tree of commit 6ac78f6, with the same benches and the kit cells' plain netlists, which were not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal VREF (V)
     - Highest VREF, read-1 (V)
     - Lowest VREF, read-0 (V)
     - Samples with read-0 stopped short of its trip
   * - tt
     - 1.440
     - 1.714
     - at most 1.113
     - 9 of 10
   * - ss_cold
     - 1.296
     - 1.537
     - 1.140
     - 0 of 10
   * - ff_hot
     - 1.584
     - 1.879
     - at most 1.042
     - 30 of 30
   * - sf_cold
     - 1.296
     - 1.530
     - at most 1.044
     - 4 of 10
   * - fs_hot
     - 1.584
     - 1.898
     - at most 1.178
     - 10 of 10

VREF may stay at 0.8 x VDD in sleep, or be switched off. With VREF at 0 V, bench sleep_vref_off gave 4.334 nA at tt (4.330 nA with VREF on) and 0.245 nA at ss_cold on the kit cells' plain netlists, with VSS_P where it settles with VREF on and no current from the reference. Bench wake_vref_off starts from the sleep point with every VREF_L at 0 V and switches VREF on as the core releases SLEEP after edge 2. VREF had reached 1.4328 V at tt and 1.2843 V at ss_cold by the rise at w, 9.6 ns later (7 and 12 mV short of 0.8 x VDD), and VREF_L of column 0 was within 1 mV of VREF at the first read. The first read after the wake and after each withdrawn entry was right, and the wake took 31.684 ns at tt and 32.697 ns at ss_cold, 0.049 ns more than with VREF held in sleep at ss_cold. Both benches are in benches/crossings_regfile.toml and ran outside CI on the same working tree (``signoff sim benches/crossings_regfile.toml power sleep_vref_off wake_vref_off --corner tt,ss_cold``). A VREF that is switched on later than the SLEEP release was not run. It must be settled by the low phase before the first read, at w+2.

Devices of the read stack and the sense pair
--------------------------------------------

Both devices of the read stack and the input pair of the StrongARM latch are nfet_01v8, sized from the region characterization of ``make char`` and the two studies of the sizing document (Device sizing). The bounds U_ws (weak to strong inversion) and U_sv (strong inversion to velocity saturation) come from the linear part of g_m at W = 1 um and V_DS = 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 10 10 12

   * - Device
     - W/L (um)
     - Corner
     - V_GS (V)
     - U_ws / U_sv (V)
     - g_m/I_D (1/V)
     - g_m/g_ds
     - Region
   * - Read stack, access and storage
     - 0.64/0.15
     - ff, 100 C
     - 1.8 (gate at VDD)
     - 0.71 / 1.00
     - 1.03
     - 5.3
     - switch, far above U_sv
   * - StrongARM input pair
     - 1.5/0.30
     - ss, -40 C
     - 1.194
     - 0.80 / 1.11
     - 3.68
     - 15.0
     - above U_sv, velocity saturation

The read stack's figures are the table of ``python3 char/characterize.py --device nfet_01v8 --corner ff --temp 100`` at L = 0.15 um and V_GS = 1.8 V, the top of its sweep. The pair's bias point (gates at 0.8 x VDD, tail node 0.102 V, 118.7 uA, f_u 20.5 GHz, 3 sigma offset of the pair 32.4 mV) comes from ``python3 char/sense_pair.py``. The read stack was chosen at 0.15 um because its on-current decides the bitline term and its leakage does not constrain it: I_on is more than four orders of magnitude above the leakage of fifteen idle cells at ff_hot. The pair's length of 0.30 um keeps the plateau of intrinsic gain and has 12 % less gate capacitance than 0.35 um, which is the charge that kicks a floating RBL when SAE rises.

Crossings of the ranges
-----------------------

Each block's shortest bench was run once outside CI where the ranges cross: slow and cold at 1.98 V, fast and hot at 1.62 V, and the kit's resistors and capacitors at their high corner with ff and their low corner with ss. Those runs used the netlists of commits 04a8f07, 041258c and 81916b9, before the clock was gated at the pin, with the kit cells' plain netlists, and are listed in the crossing document (Crossing runs). They were not run again on the present circuits. No block stopped working and every figure met its row. The read access ranged from 1.735 ns (ff, 100 C, 1.98 V, passives high) to 3.457 ns (ss, -40 C, 1.62 V, passives low), the read margin stayed above 250 mV in every sample, and the wake took 31.77 ns at ss, -40 C, 1.98 V and 32.19 ns at ff, 100 C, 1.62 V. The column bench at sf_cold with 30 mismatch samples lost no bit.

Plots
-----

The plots are drawn by ``python3 doc/plots.py`` from the folders of the CI run of commit 08fee15, and the column picture by ``make layout``.

.. figure:: read_ss_cold.png

   Reads of word 15 and word 0 at ss_cold from bench read (transistors, extracted column): CLK at the pin, the read wordlines, RBL, SAE and DOUT of column 0, and RDATA0.

.. figure:: wake_current.png

   Supply and footer current at ss_cold from bench wake, from the edge before SLEEP is released to the first access (transistors, extracted column and kit cells).

.. figure:: margin_samples.png

   Read margin of each of the 30 mismatch samples of bench margin at ff_hot, sorted (transistors, extracted column).

.. figure:: device_curves.png

   g_m/I_D and intrinsic gain of nfet_01v8 at L = 0.15 um (ff, 100 C) and L = 0.30 um (ss, -40 C), from ``make char`` at W = 1 um and V_DS = 0.9 V with no body bias. The dotted lines mark V_GS in the macro. The pair's own bias point, at V_DS = 0.5 V with its body below its source, is in the device table above.

.. figure:: rf_column.png

   The drawn read column, 4.4 by 94.985 um.

Not measured
------------

The following were not measured, or were measured only as stated:

- The setup and hold figures were measured outside CI at ss_cold, sf_cold and ff_hot, not at tt or fs_hot and without mismatch. Only the read port is checked at its setups on the whole macro (row setup_reads). The write port and SLEEP are not.
- The peak supply current of a wake at ff, 1.98 V, -40 C (stretch) is not measured, because ngspice reaches no operating point of the sleep point there with the kit cells' extracted layout.
- The sleep current by block was simulated on commit 041258c, before the and2_1 at the clock pin was added. That gate is always on and adds its own leakage, which the split does not hold.
- The kick of the StrongARM pair on a floating RBL is measured by bench margin on the drawn column (184 to 201 mV at ff_hot over 30 samples in the CI run), against an aim of 30 mV. The read margin row is measured with it.
- The noise of the sense latch is not simulated, because ngspice's devices are silent in transient. The read margin holds the latch's mismatch offset only.
- Only the read column is drawn. The rest of the macro is simulated from its schematic with estimated wire loads, so no area or pin placement is given for the whole macro.

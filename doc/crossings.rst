Crossing runs
=============

The locked corners hold the supply and temperature at the ends that go with each process. Each block's shortest bench was also run once, outside CI, where the ranges cross: slow and cold at the high supply, fast and hot at the low supply, and the resistors and capacitors of the kit taken against the transistors (high with ff, low with ss). The runs used the benches and netlists of commit 04a8f07, with the sequencer through the Icarus shim, except the margin runs, which used the deck of commit 041258c (decision 1 ns after SAE, search by regula falsi to 2 mV), and the wake run at ff, 100 C, 1.62 V, which was stopped unfinished on 04a8f07 and rerun on commit 81916b9. Every figure below is from the extracted read column with the rest of the macro on the schematic and the kit's standard cells from their SPICE, without junctions or wiring. None of these runs was repeated on the present circuits with the cells' extracted layout. The corners with the passives crossed are defined in benches/crossings_regfile.toml and benches/crossings_column.toml.

Commands
--------

.. code-block:: sh

   signoff sim signoff/regfile.toml read --corner ss_cold --at vdd=1.98
   signoff sim signoff/regfile.toml read --corner ff_hot --at vdd=1.62
   signoff sim benches/crossings_regfile.toml read --corner ff_hot_rc_high,ss_cold_rc_low
   signoff sim signoff/regfile.toml margin --corner ss_cold --at vdd=1.98 --samples 2
   signoff sim signoff/regfile.toml margin --corner ff_hot --at vdd=1.62 --samples 2
   signoff sim benches/crossings_regfile.toml margin --corner ff_hot_rc_high,ss_cold_rc_low --samples 2
   signoff sim signoff/column.toml column --corner ss_cold --at vdd=1.98
   signoff sim signoff/column.toml column --corner ff_hot --at vdd=1.62
   signoff sim benches/crossings_column.toml column --corner ff_hot_rc_high,ss_cold_rc_low --samples 0
   signoff sim signoff/regfile.toml wake --corner ss_cold --at vdd=1.98
   signoff sim signoff/regfile.toml wake --corner ff_hot --at vdd=1.62

The wake runs also start a copy at -40 C for the peak row, which was stopped, because it repeats ss_cold and is not a crossing at ff.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 46

   * - Block
     - Crossing
     - Row limit
     - Figure
   * - Read path (bench read)
     - ss, -40 C, 1.98 V
     - at most 4.0 ns
     - read access 1.995 ns
   * -
     - ff, 100 C, 1.62 V
     - at most 4.0 ns
     - read access 2.465 ns
   * -
     - ff, 100 C, 1.98 V, res and cap high
     - at most 4.0 ns
     - read access 1.735 ns
   * -
     - ss, -40 C, 1.62 V, res and cap low
     - at most 4.0 ns
     - read access 3.457 ns (3.454 ns at ss_cold, res and cap high)
   * - Sense latch (bench margin, 2 samples)
     - ss, -40 C, 1.98 V
     - at least 100 mV
     - 323.1 and 342.3 mV by sample (read-1 sets them, read-0 still right at VREF = VDD/2)
   * -
     - ff, 100 C, 1.62 V
     - at least 100 mV
     - 250.1 and 277.1 mV by sample (read-1), read-0 still right at VDD/2. The first landing's deck gave no figure here.
   * -
     - ff, 100 C, 1.98 V, res and cap high
     - at least 100 mV
     - 294.1 and 327.7 mV by sample (read-1)
   * -
     - ss, -40 C, 1.62 V, res and cap low
     - at least 100 mV
     - 278.0 and 289.2 mV by sample (read-1). The deck that read the latch 250 ps after SAE gave no figure here.
   * - Drawn column (bench column)
     - ss, -40 C, 1.98 V
     - 0 bits lost
     - 0
   * -
     - ff, 100 C, 1.62 V
     - 0 bits lost
     - 0
   * -
     - ff, 100 C, 1.98 V, res and cap high
     - 0 bits lost
     - 0
   * -
     - ss, -40 C, 1.62 V, res and cap low
     - 0 bits lost
     - 0
   * - Footer and sequencer (bench wake)
     - ss, -40 C, 1.98 V
     - at most 40 ns
     - wake 31.77 ns, withdrawn entries 21.86 and 21.83 ns, VSS_P 1.161 V at the start of the wake, supply peak 2.02 mA, footer peak 2.16 mA
   * -
     - ff, 100 C, 1.62 V
     - at most 40 ns
     - wake 32.19 ns, withdrawn entries 22.30 and 22.29 ns, VSS_P 1.287 V at the start of the wake, supply peak 1.578 mA, footer peak 1.483 mA (commit 81916b9, with the sequencer as a Verilator model)

No block stopped working at a crossing, and every figure meets its row. Two margin cases were mended in the bench, not in the circuit (doc/failures.rst).

Read margin at the slow end
---------------------------

Bench margin was run with 10 mismatch samples at ss_cold, sf_cold and fs_hot, outside CI, on the netlists of commit f79ddd8 (SAE from the replica read row, the sampled reference drawn in the column), to show that read-0 develops where the read stack is slow:

.. code-block:: sh

   signoff sim signoff/regfile.toml margin --corner ss_cold --samples 10
   signoff sim signoff/regfile.toml margin --corner sf_cold --samples 10
   signoff sim signoff/regfile.toml margin --corner fs_hot --samples 10

.. list-table::
   :header-rows: 1

   * - Corner
     - Read-0
     - Read-1 by sample (mV)
     - Sigma of read-1 (mV)
     - Mean less 3 sigma (mV)
     - Kick on RBL (mV)
   * - ss_cold
     - right at VREF = 0 V in every sample
     - 296.9 to 362.8
     - 19.4
     - 260.0
     - 182.2 to 184.8
   * - sf_cold
     - right at VREF = 0 V in every sample
     - 286.2 to 356.4
     - 20.5
     - 248.6
     - 204.9 to 207.6
   * - fs_hot
     - right at VREF = 0 V in every sample
     - 339.3 to 427.3
     - 26.2
     - 286.8
     - 220.4 to 223.5

The deck of these runs counted a read as right by the sign of the latch's split 1 ns after SAE, and tried VREF = 0 V after the nominal VREF for read-0. A read-0 RBL has not reached VSS by SAE: on commit 3c2cb1e, whose replica wordline is loaded like a real row, bench margin gives RBL at SAE of 0.60 to 0.90 V at ff_hot over 30 samples, 0.14 V at ss_cold and 0.10 V at sf_cold. The read-0 column of the table above is therefore no margin. The deck now counts a read as right once the split has reached VDD/2 and searches read-0 no lower than 0.5 V (Design failures, "Read-0 counted right before the latch decided"), and the nominal figures of the sizing record replace it. A nominal run at tt on the same netlists gave 341.7 mV of read-1 and a kick of 216.5 mV.

Clock duty cycle
----------------

The datasheet allows CLK a duty cycle of 45 to 55 %. A short high phase leaves less time for the write wordline, which ends on GCLK, and for the sense latches. A short low phase leaves less time for the input latches, the predecoders and READY, which changes at the falling edge and must reach its latch before the rise. Bench macro takes the high time with ``--duty``, as a percentage of the period between the middles of the clock's edges. Bench macro_duty of signoff/regfile.toml runs its whole program (both patterns written and read, the RDATA hold cycles, the entry, the sleep point and the wake with its sixteen reads) at the configuration's duty, 55 % unless ``-D duty=N`` gives another:

.. code-block:: sh

   signoff sim signoff/regfile.toml macro_duty --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -D duty=45
   signoff sim signoff/regfile.toml macro_duty --corner tt,ss_cold,ff_hot,sf_cold,fs_hot

The runs used the working tree of commit 6ac78f6 with the duty option added, on 2026-12-27. They were made as benches macro_duty45 and macro_duty55 of the crossing configuration, which ran the same command, ``python3 benches/macro.py --duty 45`` and ``--duty 55``, that the lines above run. None of the ten lost a bit, in the entry, the hold cycles or the wake, and each ended its entry with the sleep point of its corner at 50 % (VSS_P at 1.4206, 0.6584, 1.6103, 0.3118 and 1.5705 V at tt, ss_cold, ff_hot, sf_cold and fs_hot).

To find how far each end reaches, the high time was pushed further where each phase is slowest: the low phase at ss_cold (60, 65 and 70 %) and the high phase at sf_cold, the write-ability corner (40, 35 and 30 %). Each run used a copy of the crossing configuration whose bench ran ``python3 benches/macro.py --duty N``, on the same working tree, which ``signoff sim signoff/regfile.toml macro_duty --corner ss_cold -D duty=60`` now runs. None of the six lost a bit, so both ends hold at least 15 points beyond the datasheet's range, and no single end is shown to be the worse. Row duty_cycle of CI runs 55 % at ss_cold, where the input latches, the predecoders and READY have the least time.

Mismatch of the drawn column
----------------------------

The column bench was run once at sf_cold, where write-ability is weakest, with every device of the column, its loads and its control path mismatched:

.. code-block:: sh

   signoff sim benches/crossings_column.toml column --corner sf_cold --samples 30 -j 2

Each of the 30 samples, and the run without mismatch, wrote both values through the write driver into word 0 and word 15 and read them back with 0 bits lost. The lowest read-1 level at DOUT was 1.62 V and the highest read-0 level 63 uV.

Sleep point at gmin 1e-16
-------------------------

The deck that signoff wrote for bench sleep at tt in the CI run of commit 81916b9 was run twice more outside signoff as an operating point alone, with its transient replaced by ``op`` (``ngspice -b op_1e-15.sp`` and ``ngspice -b op_1e-16.sp``). VSS_P came out at 1.492 V with gmin at 1e-15 and at 1.489 V with gmin at 1e-16, a change of 3 mV. Each took about 10 CPU-minutes. A plain ``op`` ignores the .ic lines that hold the cells, so these two points differ from the one that the transient starts from, where VSS_P sits at 1.412 V at 1e-15 (the CI run). That transient point was also attempted at 1e-16 with the full deck, and the run was stopped after 24 CPU-minutes, when ngspice had fallen back from dynamic to true gmin stepping, so the sleep current at 1e-16 is not known.

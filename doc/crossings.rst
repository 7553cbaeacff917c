Crossing runs
=============

The locked corners hold the supply and temperature at the ends that go with each process. Each block's shortest bench was also run once, outside CI, where the ranges cross: slow and cold at the high supply, fast and hot at the low supply, and the resistors and capacitors of the kit taken against the transistors (high with ff, low with ss). The runs used the benches and netlists of commit 04a8f07, with the sequencer through the Icarus shim, except the margin runs, which used the deck of commit 041258c (decision 1 ns after SAE, search by regula falsi to 2 mV), and the wake run at ff, 100 C, 1.62 V, which was stopped unfinished on 04a8f07 and rerun on commit 81916b9. Every figure below is from the extracted read column with the rest of the macro on the schematic. The corners with the passives crossed are defined in benches/crossings_regfile.toml and benches/crossings_column.toml.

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

The replica fires SAE after RBL of a read-0 has reached VSS at every corner, so read-0 has the whole nominal VREF of margin, and read-1 sets the margin everywhere. A nominal run at tt on the same netlists gave 341.7 mV of read-1 and a kick of 216.5 mV.

Mismatch of the drawn column
----------------------------

The column bench was run once at sf_cold, where write-ability is weakest, with every device of the column, its loads and its control path mismatched:

.. code-block:: sh

   signoff sim benches/crossings_column.toml column --corner sf_cold --samples 30 -j 2

Each of the 30 samples, and the run without mismatch, wrote both values through the write driver into word 0 and word 15 and read them back with 0 bits lost. The lowest read-1 level at DOUT was 1.62 V and the highest read-0 level 63 uV.

Sleep point at gmin 1e-16
-------------------------

The deck that signoff wrote for bench sleep at tt in the CI run of commit 81916b9 was run twice more outside signoff as an operating point alone, with its transient replaced by ``op`` (``ngspice -b op_1e-15.sp`` and ``ngspice -b op_1e-16.sp``). VSS_P came out at 1.492 V with gmin at 1e-15 and at 1.489 V with gmin at 1e-16, a change of 3 mV. Each took about 10 CPU-minutes. A plain ``op`` ignores the .ic lines that hold the cells, so these two points differ from the one that the transient starts from, where VSS_P sits at 1.412 V at 1e-15 (the CI run). That transient point was also attempted at 1e-16 with the full deck, and the run was stopped after 24 CPU-minutes, when ngspice had fallen back from dynamic to true gmin stepping, so the sleep current at 1e-16 is not known.

Device sizing
=============

The read stack of the 8T cell and the input pair of the StrongARM latch are sized from the region characterization of the core devices and from two study decks in char/. Every figure below comes from ngspice 45 with the kit's combined models (sky130A, libs.tech/combined/sky130.lib.spice), one thread a run.

Region characterization
-----------------------

``make char`` sweeps one device at one process corner and temperature. W is 1 um, V_DS is held at VDD/2 = 0.9 V, and V_GS runs from 0 to 1.8 V in 5 mV steps at L of 0.15, 0.3, 0.6 and 1.2 um. For pfet_01v8 every voltage and current is a magnitude (V_SG, V_SD) with source and body at VDD. The printed table gives I_D, g_m, g_m/I_D, the intrinsic gain g_m/g_ds, the unity-gain frequency f_u = g_m/(2 pi C_gg) and V_dsat every 50 mV. g_m and g_ds are central differences of the terminal drain current, so they include the source and drain resistance. C_gg is BSIM4's cgg plus the overlap capacitances cgso, cgdo and cgbo, because cgg alone leaves them out, and at 0.15 um they are more than a third of the gate capacitance.

The threshold and the region bounds follow the geometric construction of Manolov, "Performance investigation of deep and ultra-deep submicron CMOS transistors in analog circuit design", section "Examination of basic performance parameters of ultra-deep submicron CMOS versus gate-source biasing voltage". The linear part of g_m is the run of points around the steepest slope below the g_m peak whose slope is at least 90 % of the steepest, and a straight line is fitted through it.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bound
     - Definition
   * - U_th
     - V_GS where the line reaches g_m = 0
   * - U_ws
     - Lowest V_GS from which g_m stays within 5 % of the line, walking down from the linear part (weak to strong inversion)
   * - U_sv
     - V_GS where the line meets the horizontal through the g_m maximum (strong inversion to mobility degradation and velocity saturation)

When g_m still rises at the end of the sweep, U_sv is marked as a lower bound. The kit models nfet_01v8, nfet_01v8_lvt and pfet_01v8 from L = 0.15 um at W = 1 um (nshort_model, nlowvt_model and pshort_model bins), so every list starts at 0.15 um. Magic's sky130A rules carry a longer minimum gate, 0.35 um (poly.1b), for pfet_01v8_lvt and none for nfet_01v8_lvt. A device, corner, temperature or length outside these stops the command before any simulation with exit code 2.

The bounds of the two nfets at the corners that size the read path were made with ``python3 char/characterize.py --device DEV --corner CORNER --temp TEMP``, the command that ``make char`` runs.

.. list-table:: Region bounds at V_DS = 0.9 V, W = 1 um
   :header-rows: 1

   * - Device
     - Corner
     - L (um)
     - U_th (V)
     - U_ws (V)
     - U_sv (V)
   * - nfet_01v8
     - ff, 100 C
     - 0.15 / 0.3 / 0.6 / 1.2
     - 0.634 / 0.584 / 0.552 / 0.511
     - 0.71 / 0.66 / 0.62 / 0.58
     - 1.00 / 1.10 / 1.13 / 1.13
   * - nfet_01v8
     - ss, -40 C
     - 0.15 / 0.3 / 0.6 / 1.2
     - 0.771 / 0.725 / 0.693 / 0.665
     - 0.83 / 0.78 / 0.75 / 0.72
     - 1.10 / 1.16 (lower bound) / 1.22 / 1.26
   * - nfet_01v8_lvt
     - ff, 100 C
     - 0.15 / 0.3 / 0.6 / 1.2
     - 0.493 / 0.482 / 0.438 / 0.403
     - 0.56 / 0.55 / 0.51 / 0.47
     - 0.80 / 0.92 / 1.02 / 1.11
   * - nfet_01v8_lvt
     - ss, -40 C
     - 0.15 / 0.3 / 0.6 / 1.2
     - 0.694 / 0.632 / 0.587 / 0.552
     - 0.74 / 0.69 / 0.64 / 0.60
     - 0.94 / 1.01 / 1.10 / 1.23

A run at one condition takes about 7 s of CPU, most of it ngspice reading the kit's library.

Read stack
----------

The read stack is two series devices of equal size between RBL and VSS, the storage device gated by QB and the access device by RWL. It must discharge RBL quickly at ss_cold, and it must not droop a floating RBL that reads a one at ff_hot, where fifteen idle cells leak into it. The worst idle cell stores a zero, so its storage device is on and its access device holds the whole of VDD.

The study ``python3 char/read_stack.py`` simulates every candidate at W = 0.64 um in two runs. I_on is the current with both gates and RBL at VDD. I_off is one idle cell (access gate at 0, storage gate and RBL at VDD). The droop rate adds the selected cell storing a one (access on, storage off) to fifteen idle cells, on an RBL of 20 fF. The swing is a transient from the wordline's midpoint until a precharged 20 fF RBL has fallen 0.55 V, and cold/hot is the ratio of the two swing times. The width for 0.15 mA scales the ss_cold current linearly in W. The 256-cell column is the leakage of every read stack of the array while RBL is held at VDD.

.. list-table:: Read stack at W = 0.64 um (ff_hot: ff, 100 C, 1.98 V; ss_cold: ss, -40 C, 1.62 V)
   :header-rows: 1

   * - Device
     - L (um)
     - I_on ff_hot (uA)
     - I_off ff_hot (nA)
     - I_on / 15 I_off
     - Droop (mV/ns)
     - 256 cells (nA)
     - Swing ff_hot (ps)
     - I_on ss_cold (uA)
     - Swing ss_cold (ps)
     - Cold/hot
     - W for 0.15 mA (um)
   * - nfet_01v8
     - 0.15
     - 227.1
     - 0.039
     - 3.8e5
     - 0.031
     - 10.1
     - 56
     - 122.5
     - 102
     - 1.82
     - 0.78
   * - nfet_01v8
     - 0.18
     - 198.3
     - 0.021
     - 6.4e5
     - 0.017
     - 5.3
     - 64
     - 116.4
     - 107
     - 1.68
     - 0.82
   * - nfet_01v8
     - 0.25
     - 156.0
     - 0.015
     - 7.1e5
     - 0.012
     - 3.7
     - 81
     - 98.8
     - 126
     - 1.56
     - 0.97
   * - nfet_01v8
     - 0.35
     - 119.5
     - 0.014
     - 5.6e5
     - 0.011
     - 3.6
     - 106
     - 79.6
     - 156
     - 1.48
     - 1.21
   * - nfet_01v8
     - 0.5
     - 86.3
     - 0.009
     - 6.2e5
     - 0.008
     - 2.4
     - 148
     - 60.0
     - 208
     - 1.41
     - 1.60
   * - nfet_01v8_lvt
     - 0.15
     - 273.5
     - 0.380
     - 4.8e4
     - 0.301
     - 97.2
     - 46
     - 154.0
     - 82
     - 1.76
     - 0.62
   * - nfet_01v8_lvt
     - 0.18
     - 233.4
     - 0.174
     - 9.0e4
     - 0.138
     - 44.5
     - 54
     - 139.7
     - 89
     - 1.65
     - 0.69
   * - nfet_01v8_lvt
     - 0.25
     - 179.1
     - 0.059
     - 2.0e5
     - 0.047
     - 15.2
     - 70
     - 113.1
     - 109
     - 1.56
     - 0.85
   * - nfet_01v8_lvt
     - 0.35
     - 138.3
     - 0.054
     - 1.7e5
     - 0.043
     - 13.7
     - 91
     - 95.1
     - 130
     - 1.43
     - 1.01
   * - nfet_01v8_lvt
     - 0.5
     - 104.0
     - 0.047
     - 1.5e5
     - 0.038
     - 12.0
     - 122
     - 75.7
     - 165
     - 1.35
     - 1.27

Leakage does not constrain the stack. Every candidate keeps I_on above 15 I_off by more than four orders of magnitude. The worst read-1 droop is 0.3 mV/ns, so even a read-1 RBL left floating for the whole 5 ns high phase loses under 2 mV. From 0.25 um up the idle current of nfet_01v8 hardly falls with length. The on-current decides, together with how the stack tracks the SAE delay chain, which speeds up more than the stack from ss_cold to ff_hot (Design review, R6). The stack speeds up 1.82 times at 0.15 um and only 1.41 times at 0.5 um, so a longer stack shortens the read-0 window at ff_hot that sets the SAE delay. nfet_01v8_lvt is about a quarter faster at 0.15 um but leaks ten times more, 97 nA over the array whenever RBL sits at VDD, against a ff_hot sleep current that already misses its 2000 nA stretch limit.

The read stack is nfet_01v8 at L = 0.15 um and W = 0.64 um, which the cell and the drawn column keep. At ss_cold it gives 122.5 uA and a 0.55 V swing in 102 ps, well inside the 0.45 ns that the read-access budget gives RBL development (rf16x16 architecture, "Budgets"). At ff_hot read-0 reaches the same swing 56 ps after the wordline. A stack current of 0.15 mA at ss_cold needs W = 0.78 um, which is worth drawing only if the read-access row comes close to its limit, because every extra width adds drain junction to RBL in all sixteen cells. Both devices of the stack act as switches, with their gates at VDD, far above U_sv.

StrongARM input pair
--------------------

The pair's gates sit at about 0.8 x VDD (RBL and VREF) and its sources on the tail node. Its bias is taken at ss, -40 C, 1.62 V, with the gates at 1.296 V, the 2/0.15 um tail device fully on and each side's drain 0.5 V above the tail. The study ``python3 char/sense_pair.py`` solves that bias point for each length in one run, then characterizes nfet_01v8 at W = 1.5 um, V_DS = 0.5 V and the body as far below the source as the tail node sits above VSS, and reads the table at the pair's V_GS. The bias run and the sweep agree on the drain current within 2 %, which the study checks.

The offset is the pair's threshold mismatch after Anelli, "Analog Design in ULSI CMOS Processes", section III.D, equation (9), sigma(dV_th) = A_Vth / sqrt(W L). The kit gives the threshold shift of one nfet_01v8 as 3.356 mV um / sqrt(W L) (sw_mm_vth0_sky130_fd_pr__nfet_01v8) times its geometry factor (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999), and the pair's difference is sqrt(2) times that. At 0.35/1.5 um the formula gives 9.60 mV. 200 pairs drawn from the kit's ss_mm corner with seed 7 give 9.69 mV. The figures below cover the input pair only, and the cross-coupled devices add to the latch's offset.

.. list-table:: StrongARM pair, nfet_01v8, W = 1.5 um, at ss, -40 C, 1.62 V
   :header-rows: 1

   * - L (um)
     - V_tail (V)
     - V_GS (V)
     - I_D (uA)
     - U_ws / U_sv (V)
     - Region
     - g_m/I_D (1/V)
     - g_m/g_ds
     - f_u (GHz)
     - C_gg (fF)
     - 3 sigma offset (mV)
     - W for 50 mV (um)
   * - 0.15
     - 0.128
     - 1.168
     - 145.0
     - 0.85 / 1.10
     - degraded
     - 4.30
     - 10.9
     - 50.4
     - 1.97
     - 60.0
     - 1.88
   * - 0.25
     - 0.105
     - 1.191
     - 121.3
     - 0.83 / 1.12
     - degraded
     - 3.91
     - 16.6
     - 25.9
     - 2.92
     - 37.6
     - 1.06
   * - 0.3
     - 0.102
     - 1.194
     - 118.7
     - 0.80 / 1.11
     - degraded
     - 3.68
     - 15.0
     - 20.5
     - 3.38
     - 32.4
     - 0.89
   * - 0.35
     - 0.097
     - 1.199
     - 113.1
     - 0.79 / 1.12
     - degraded
     - 3.56
     - 14.6
     - 16.7
     - 3.85
     - 28.8
     - 0.77
   * - 0.5
     - 0.081
     - 1.215
     - 96.7
     - 0.78 / 1.14
     - degraded
     - 3.41
     - 14.2
     - 10.0
     - 5.23
     - 22.3
     - 0.57
   * - 0.75
     - 0.065
     - 1.231
     - 79.1
     - 0.75 / 1.11
     - degraded
     - 3.10
     - 10.4
     - 5.2
     - 7.52
     - 17.1
     - 0.42
   * - 1.0
     - 0.054
     - 1.242
     - 66.5
     - 0.73 / 1.10
     - degraded
     - 2.95
     - 8.6
     - 3.2
     - 9.86
     - 14.4
     - 0.42

The overdrive is set by VREF at 0.8 x VDD, and with it the pair sits above U_sv at every length, in the region of mobility degradation and velocity saturation, at a g_m/I_D of 3 to 4.3 /V. Length does not move it out of that region. The intrinsic gain rises from 10.9 at 0.15 um to a plateau of 14 to 15 between 0.3 and 0.5 um and falls beyond, where V_dsat climbs toward the 0.5 V across the device. 0.25 um is the edge between two nshort_model bins, so its 16.6 is not taken as the plateau's value. f_u falls steeply with length, from 50 GHz at 0.15 um to 10 GHz at 0.5 um. W for 50 mV is the smallest width on a 0.01 um grid, from 0.42 um, that keeps the pair's 3 sigma offset under 50 mV.

The pair is L = 0.3 um at W = 1.5 um, in the cell and in the drawn column, where it replaced 0.35 um. It keeps the gain of the plateau (15.0), raises f_u from 16.7 to 20.5 GHz against 0.35 um, and has 12 % less gate capacitance at the bias point, which is the charge that kicks a floating RBL when SAE rises (Design failures, "Bitline kickback above its aim"). Its 3 sigma offset of 32.4 mV leaves 38 mV, added in quadrature, for the cross-coupled devices within 50 mV. The former 0.35/1.5 um also met every bound, with 28.8 mV of offset, so the change was made together with a run of the read-margin row, which measures the kick and the offset of the whole latch. Lengths of 0.25 um and below are not recommended, because 0.15 um misses the offset at this width and 0.25 um sits on a model bin edge.

Sense enable and reference
--------------------------

SAE is timed by a replica read row. A nand3_1 on RWL_EN1, whose other two inputs are tied to VDD because the replica row runs in every cycle, drives an rf_wordline NOR2 onto the replica wordline. That wordline carries the load of a real row, sixteen access gates and the wire of sixteen columns, and at its far end four read stacks of the cell (rf_replica, each storing 0) discharge a replica bitline of a few femtofarads. An inv_2 turns the falling replica bitline into a rising tap, and a nand3_4 of GCLK, the tap and RE_Q drives two clkinv_16 in parallel onto SAE. The replica path follows the wordline driver and the read stack from corner to corner, where a chain of kit delay cells from GCLK does not. Each column's StrongARM compares RBL with VREF_L, a node of its own that rf_reference samples from VREF through a pfet switch while PCH_B is low and holds on a 2/0.7 um nfet capacitor in the high phase. The pair's kick then reaches both gates.

Every figure in the tables below is one nominal run (no mismatch) of bench margin or bench read, ``signoff sim signoff/regfile.toml margin --corner C --samples 0`` or ``signoff sim signoff/regfile.toml read --corner ss_cold``, on the extracted column. A margin printed as 1584 (ff_hot) or 1296 (ss_cold and sf_cold) means that the sign of the latch's split was still right with VREF at 0 V, which that deck printed as the whole nominal VREF. It is not a margin, because both pair devices are off there (`Replica wordline loaded like a real row`_). Read access is the worst of the five reads of bench read at ss_cold.

The first set ran on commit 04aaa0f with the sense chain of commit 16edadc (a tap from GCLK, then a nand3_2 and one clkinv_16), before the column had a sampled reference. SAE is given from the CLK edge at ff_hot.

.. list-table:: SAE from GCLK, shared VREF, ff_hot
   :header-rows: 1

   * - Tap from GCLK and driver
     - SAE after CLK (ns)
     - Read-0 (mV)
     - Read-1 (mV)
   * - dlygate4sd3_1, clkdlybuf4s50_1, and3_4 (commit 04aaa0f, read-0 searched down to VDD/2 only)
     - 1.22
     - 594 or more
     - 319.4
   * - none, nand3_2, clkinv_16
     - 0.62
     - 267.6
     - 284.1
   * - clkbuf_1, nand3_2, clkinv_16
     - 0.66
     - 747.0
     - 281.9
   * - clkdlybuf4s15_1, nand3_2, clkinv_16
     - 0.70
     - 1584
     - 280.9
   * - clkdlybuf4s50_1, nand3_2, clkinv_16
     - 0.90
     - 1584
     - 275.2
   * - none, nand3_2, clkinv_8
     - 0.59
     - 9.4
     - 293.3
   * - none, nand3_2, clkinv_4
     - 0.60
     - 110.6
     - 313.5
   * - none, nand3_4, clkinv_16
     - 0.57
     - wrong at the nominal VREF
     -

With the shared VREF the two margins crossed within one step, between no tap and a clkbuf_1. The sharp edge cost read-1 about 35 mV against the and3_4, and a weaker driver gave some of it back, because the kick on RBL lands faster than the latch can use the input. Read-1 hardly moved with SAE's timing, since the fifteen idle cells leak only a few millivolts in the window, so a later SAE buys read-0 only. The clkbuf_1 tap failed at the slow end. In bench read at ss_cold it fired SAE at 1.19 to 1.23 ns, as the read wordline rose (1.22 to 1.25 ns), and read word 15 wrong, and the margin deck gave 171 mV of read-0 at ss_cold and 51 mV at sf_cold, because the kit cells of the chain speed up more from sf_cold to ff_hot than the read stack does. With the clkdlybuf4s50_1 tap, bench read gave 2.745 ns, with SAE rising in 0.356 ns, the latch deciding 0.431 ns after SAE and DOUT 0.342 ns after that.

The sampled reference was first tried as two devices beside the column in the margin deck (same commits), with the clkbuf_1 tap. Its capacitor sets how much of the kick the reference takes.

.. list-table:: Sampled reference beside the column, ff_hot, clkbuf_1 tap unless given
   :header-rows: 1

   * - Capacitor (W/L, um)
     - Read-0 (mV)
     - Read-1 (mV)
   * - 2/1.3
     - 660.8
     - 330.7
   * - 2/1.3, no tap
     - 204.4
     - 330.4
   * - 2/1.0
     - 636.4
     - 347.9
   * - 2/0.7
     - 598.6
     - 375.7
   * - 2/0.4
     - 525.6
     - 450.7
   * - 2/0.4, no tap
     - 88.1
     - 451.5
   * - 2/0.4, clkdlybuf4s15_1 tap
     - 1584
     - 447.3
   * - none, switch only
     - 39.4
     - 816.6

The replica then replaced the tap, on commit 7ec45ce, where the reference is drawn in the column, with the changes that each row names. The margins are nominal runs at ff_hot and sf_cold. Read-0 was right down to VREF = 0 V in every run of this table, at both corners.

.. list-table:: Replica timing, drawn reference, bench read at ss_cold and bench margin
   :header-rows: 1

   * - Replica, tap, SAE gate, reference capacitor
     - Access (ns)
     - SAE 10 to 90 % (ns)
     - Decision (ns)
     - Latch and output (ns)
     - Read-1, ff_hot (mV)
     - Read-1, sf_cold (mV)
   * - 2 stacks, wordline loaded with 39 fF, inv_1, nand3_2, 2/0.15
     - 3.327
     - 0.371
     - 0.818
     - 0.420
     - 524.9
     - 439.7
   * - the same, 2/0.25
     -
     -
     -
     -
     - 472.5
     -
   * - the same, 2/0.4
     -
     -
     -
     -
     - 418.1
     -
   * - 2 stacks, no wordline load, inv_1, nand3_2, 2/0.15
     - 3.128
     - 0.354
     - 0.812
     - 0.436
     -
     -
   * - 4 stacks, 20 fF wordline load, inv_1, nand3_4, 2/0.15
     - 3.167
     - 0.326
     - 0.804
     - 0.445
     -
     -
   * - 2 stacks, no load, inv_1, nand3_4, 2/0.4
     - 2.816
     - 0.328
     - 0.585
     - 0.380
     -
     -
   * - the same, 2/1.0
     - 2.699
     - 0.331
     - 0.490
     - 0.358
     - 322.3
     - 290.6
   * - 4 stacks, no load, inv_2, nand3_4, 2/0.7
     - 2.663
     - 0.325
     - 0.507
     - 0.361
     - 355.0
     - 314.1
   * - the same, 2/1.0
     - 2.626
     - 0.326
     - 0.480
     - 0.362
     -
     -
   * - the same, 2/0.7, tail 3 um
     - 2.624
     - 0.355
     - 0.486
     - 0.360
     - 347.2
     -
   * - the same, 2/0.7, two clkinv_16 (commit f79ddd8)
     - 2.685
     - 0.255
     - 0.495
     - 0.367
     - 353.0
     -

A smaller reference capacitor takes more of the kick, which raises read-1, but it also pulls the reference gate down with RBL, so the latch decides more slowly. 2/0.7 um keeps read-1 above 300 mV at ff_hot and sf_cold and costs about 40 ps of access against 2/1.0 um. The 3 um tail saved 39 ps and loaded SAE, so the tail stays at 2 um. The second clkinv_16 brought SAE's edge under 0.3 ns at ss_cold for 22 ps of access. It was taken out again for active power (Design failures, "Active power over its limit with the cells' layout"), so one clkinv_16 drives SAE.

The margins at ff_hot do not balance within one step of the replica. The runs of the tables above counted read-0 as right down to VREF = 0 V by the sign of the latch's split alone, while read-1 changes by a few millivolts over the whole range of SAE timing. Their crossing lies earlier than the replica can fire SAE, so the replica is taken at its earliest setting, without a delay cell beyond the one inverter that its polarity needs. The crossing with a tap from GCLK, one step after no tap, left 51 mV of read-0 at sf_cold.

Replica wordline loaded like a real row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica wordline first carried only the four access gates of its own stacks, so SAE followed the driver alone and led the farthest cell of a real row. It now carries sixteen access gates (the twelve that do not read are tied on VSS, which gives the channel charge of a cell reading 0) and 22.6 fF of wire (rf_wire_replica), the sixteen columns' 1.27 to 1.44 fF each in the column's extraction and the run from the driver, with its four read stacks at the far end. The table gives the read path at ss_cold from bench read and the margins from nominal runs of bench margin, before the change (commit 764062e, whose margin deck counted a read by the sign of the latch's split) and after it (commit 3c2cb1e, with the loaded replica, the valid flag on RDATA, the column loads from the extraction and the margin deck that counts a read once the split has reached VDD/2). Read-0's slack is the time from the last read-0 RBL at 0.6 VDD to SAE at VDD/2, over the reads of bench read.

.. list-table:: Replica wordline, before and after, nominal runs
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Read access, ss_cold (ns)
     - 2.678
     - 2.953 on the reads of commit 764062e, 2.954 with the two rewritten rows
   * - Read-0 slack, ss_cold (ns)
     - 0.030 to 0.065 (column 0)
     - 0.282 (column 0, edge 8)
   * - Read-0 slack, sf_cold (ns)
     -
     - 0.254 (column 0, edge 8)
   * - Read-1, ff_hot (mV)
     - 353.0 (commit f79ddd8)
     - 358.9
   * - Read-0, ff_hot (mV)
     - sign right at VREF = 0 V
     - at least 542, at most 1084 (right at 1.042 V, not decided at 0.5 V)
   * - Read-1 and read-0, ss_cold (mV)
     - 
     - 297.0 and 185.0
   * - Read-1 and read-0, sf_cold (mV)
     -
     - 298.2 and 284.5
   * - RBL and VREF_L at SAE, read-0, ff_hot (V)
     -
     - 0.741 and 1.565
   * - RBL and VREF_L at SAE, read-1, ff_hot (V)
     -
     - 1.981 and 1.597

The loaded wordline costs 0.275 ns of read access at ss_cold, and SAE now comes 0.25 to 0.28 ns after the last read-0 RBL has fallen by 0.4 VDD. At the slow corners read-0 is decided within 1 ns of SAE only with VREF above 1.111 V (ss_cold) and 1.012 V (sf_cold), because below them the reference side of the pair is too weak to split the latch in time, so read-0 sets the nominal margin there. At ff_hot read-1 sets it. The runs were ``signoff sim signoff/regfile.toml read --corner ss_cold`` and ``--corner sf_cold``, and ``signoff sim signoff/regfile.toml margin --corner ff_hot,sf_cold --samples 0`` and ``--corner ss_cold --samples 0``.

With 30 mismatch samples at ff_hot (bench margin in the CI run), the design gives the read_margin figure of the README's results, set by read-1.

* rf_replica: dummy read row and bitline that time SAE, tracking the read stack over corners
.subckt rf_replica REP_WL PCH_B REP_BL VDD VSS

* precharge, the column's device, restores the replica bitline in the low phase
xpch REP_BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read stacks of the cell, each storing 0
* four in parallel pull the few femtofarads of the replica bitline through the tap's threshold
* within about 0.05 ns at ss cold, so the replica adds little beyond the wordline's own delay
xrd_g0 rmid0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a0 REP_BL REP_WL rmid0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_g1 rmid1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a1 REP_BL REP_WL rmid1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_g2 rmid2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a2 REP_BL REP_WL rmid2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_g3 rmid3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a3 REP_BL REP_WL rmid3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends rf_replica

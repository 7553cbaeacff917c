* rf_wordline: always-on NOR2 wordline driver, its CLAMP nfet is the sleep clamp
.subckt rf_wordline WL_B CLAMP WL VDD VSS

* pull-up
* CLAMP device next to VDD, since CLAMP is static
* 3 um series pair: rise within 0.4 ns at ss cold into 16 cells and wire
xpc MID CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpw WL  WL_B  MID VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pull-down
* 1 um ends the pulse in the same time as the rise
xnw WL WL_B  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp minimum, it only holds an idle wordline against leakage
xnc WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rf_wordline

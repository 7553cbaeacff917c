* rf_hold_delay: input hold delay ahead of a latch, two long-channel inverters between minimum ones
.subckt rf_hold_delay A Y VDD VSSP VSS

* input, minimum: the pin sees about 1.3 fF
xpin A_B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnin A_B A VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay stages
* l=2.5 nfet and l=0.9 pfet: 1.25 ns or more at ff, 100 C over the pair, as much as the three
* kit delay cells they replace, for under half their switching energy, and the pfet's length
* sets the rise near the fall
xpslow0 SLOW0 A_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslow0 SLOW0 A_B VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpslow1 SLOW1 SLOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslow1 SLOW1 SLOW0 VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, minimum nfet: it squares the slow edge into the latch with little crowbar current
xpout Y SLOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnout Y SLOW1 VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rf_hold_delay

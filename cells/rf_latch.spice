* rf_latch: input latch, transparent while GATE is low, on the gated ground
.subckt rf_latch D GATE GATE_B Q VDD VSSP VSS

* input transmission gate, minimum: it drives only the store node
xpass_n D GATE_B STORE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_p D GATE STORE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store inverter
xstore_p STORE_B STORE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_n STORE_B STORE VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked feedback, on only while the gate is shut, so it never fights the input
* the clock devices sit next to the store node, which keeps its charge off STORE_B's swing
xkeep_p KEEP_P STORE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_clk_p STORE GATE_B KEEP_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_clk_n STORE GATE KEEP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n KEEP_N STORE_B VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, the drive of the kit's dlxtn_1 into a write driver or the predecoders
xout_p Q STORE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n Q STORE_B VSSP VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends rf_latch

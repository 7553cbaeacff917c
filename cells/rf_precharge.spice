* rf_precharge: read bitline precharge to VDD in the low clock phase
.subckt rf_precharge PCH_B RBL VDD

* 1 um restores a fully discharged RBL well inside 4.5 ns at ss cold
xpch RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rf_precharge

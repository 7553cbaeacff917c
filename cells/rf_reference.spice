* rf_reference: VREF sampled onto a floating node of the column in the low phase
.subckt rf_reference PCH_B VREF VREF_L VDD VSS

* the pair kicks a floating RBL by about 0.25 V as SAE rises; its reference gate floats on
* this node in the high phase, so it takes a kick of the same sign, where the shared VREF on
* 1.8 pF would not
* switch: the precharge pfet's size. With its source at VREF it turns off earlier on PCH_B's
* rise than the precharge does, and its feedthrough lands on about half of RBL's capacitance
xswitch VREF_L PCH_B VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cap: about 12 fF; a smaller one takes more of the kick, which raises read-1 but pulls the
* reference gate down with RBL and slows the decision (0.82 ns at ss cold with 2/0.15 um)
xcap VSS VREF_L VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rf_reference

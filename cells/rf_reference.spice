* rf_reference: VREF sampled onto a floating node of the column in the low phase
.subckt rf_reference PCH_B VREF VREF_L VDD VSS

* the sense pair kicks a floating RBL by about 0.25 V when SAE rises, while the shared VREF
* sits on 1.8 pF and hardly moves; the pair's reference gate now floats on a small node of
* its own, so the kick reaches both gates and most of it cancels in the decision
* switch: the precharge pfet's size, so both nodes float at the same edge with the same feedthrough
xswitch VREF_L PCH_B VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cap: about 7 fF with the pair's gate, which balances read-1 against read-0 at ff, 100 C
xcap VSS VREF_L VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rf_reference

* rf_write_driver: complementary write bitline drivers on the gated ground
.subckt rf_write_driver D WBL WBLB VDD VSSP VSS

* D to WBLB
* 2 um up, 1 um down: 16 cells and 50 um of wire within 1 ns at ss cold
xpb WBLB D VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb WBLB D VSSP VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WBLB to WBL
* same load, same size
xpt WBL WBLB VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt WBL WBLB VSSP VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rf_write_driver

* rf_bitcell: 8T register-file cell, 6T write core and decoupled read stack
.subckt rf_bitcell WWL WBL WBLB RWL RBL VDD VSS

* storage core
* pull-ups minimum, the access devices must overpower them at sf cold
xpu_q  Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs minimum, no read current passes the core
xpd_q  Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_qb QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write access
* 0.55 um against the 0.42 um pull-up writes at sf cold
xax_q  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xax_qb WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* read stack, RBL stays high for a stored one
* 0.64 um at minimum length gives the read-0 swing at ff hot against 15 idle cells
xrd_g  RMID QB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a  RBL  RWL RMID VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends rf_bitcell

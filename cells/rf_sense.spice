* rf_sense: StrongARM latch on RBL against VREF, with an SR latch that holds the result
.subckt rf_sense SAE RBL VREF DOUT VDD VSSP VSS

* strongarm
xtail tail SAE VSSP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail: wider than the pair so the tail node stays near vssp
* the gates sit at 0.8 x vdd, so at ss, -40 C the pair runs above U_sv with gm/id of 3 to 4 whatever its size.
* l=0.3: intrinsic gain is already on its plateau (15) and f_u is 20.5 GHz against 16.7 GHz at 0.35, with 12% less gate charge.
* the pair kicks a floating rbl (26 to 28 fF with its devices) down by about 0.25 V at ff, 100 C as sae
* rises; the reference gate floats on rf_reference's node, which takes a kick of the same sign.
xpair_bit set_drain RBL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pair: 3 sigma offset 32 mV alone, about 56 mV for the whole latch in the margin bench
xpair_ref reset_drain VREF tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pair: matched to the bitline side
xcross_set_n set_b reset_b set_drain VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross nfet: long, its mismatch refers to the input at 0.8
xcross_reset_n reset_b set_b reset_drain VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross nfet: long, its mismatch refers to the input at 0.8
xcross_set_p set_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pfet: short for regeneration, refers to the input at 0.12
xcross_reset_p reset_b set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pfet: short for regeneration, refers to the input at 0.12

* reset
xreset_set set_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, the low phase is 5 ns
xreset_reset reset_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, the low phase is 5 ns
xreset_set_drain set_drain SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, the low phase is 5 ns
xreset_reset_drain reset_drain SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, the low phase is 5 ns

* output buffers
* the strongarm outputs see only inverters and write pfets, whose loads do not depend on the stored bit, because a nand latch loads them by its state and moves the trip point by about 70 mV.
xbuf_set_p set set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer: small load on the strongarm output
xbuf_set_n set set_b VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer: small load on the strongarm output
xbuf_reset_p reset reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer: small load on the strongarm output
xbuf_reset_n reset reset_b VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer: small load on the strongarm output

* sr latch
xwrite_set_n q_b set VSSP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write: overpowers the keeper pfet at ss cold
xwrite_set_p q set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write: 1.26 would double the hysteresis
xwrite_reset_n q reset VSSP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write: overpowers the keeper pfet at ss cold
xwrite_reset_p q_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write: 1.26 would double the hysteresis
xkeep_q_p q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: weak so the write devices flip it
xkeep_q_n q q_b VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: weak so the write devices flip it
xkeep_q_b_p q_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: weak so the write devices flip it
xkeep_q_b_n q_b q VSSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: weak so the write devices flip it

* output
xout_p DOUT q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output: and2 input and 10 fF of wire
xout_n DOUT q_b VSSP VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output: and2 input and 10 fF of wire

.ends

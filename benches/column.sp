rf16x16 read column, both values written through a write driver and read back
.include netlist/wire_loads.spice
.include cells/rf_bitcell.spice
.include cells/rf_precharge.spice
.include cells/rf_reference.spice
.include cells/rf_sense.spice
.include cells/rf_write_driver.spice
.include cells/rf_wordline.spice
.include cells/rf_footer.spice
.include netlist/rf_column.spice
.include benches/rf_column_loads.spice
.include netlist/rf_sense_path.spice
.include cells/rf_replica.spice

* word 0 (far from the sense latch) and word 15 (next to it) are written and read; the other
* 14 words store 0, so their read stacks leak onto RBL when a 1 is read
vdd vdd 0 {vdd}
vref vref_src 0 {0.8*vdd}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* controls of cycle k change at 10k ns, in the low phase before its edge at 10k+5 ns
* cycles: write 0=1, write 15=0, read 0, read 15, write 0=0, write 15=1, read 0, read 15, idle
vwsel0 wsel0_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
vwsel15 wsel15_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
vrsel0 rsel0_src 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
vrsel15 rsel15_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vre re_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vdata data_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 50n 0 50.1n {vdd})

* every control through a kit driver
xdrv_wsel0 wsel0_src 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
xdrv_wsel15 wsel15_src 0 0 vdd vdd wsel15 sky130_fd_sc_hd__buf_2
xdrv_rsel0 rsel0_src 0 0 vdd vdd rsel0 sky130_fd_sc_hd__buf_2
xdrv_rsel15 rsel15_src 0 0 vdd vdd rsel15 sky130_fd_sc_hd__buf_2
xdrv_re re_src 0 0 vdd vdd re_q sky130_fd_sc_hd__buf_2
xdrv_data data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_2

* footer closed
xfooter vdd vdd vssp 0 rf_footer
xwire_ground vssp 0 rf_wire_ground

* clock path, sense chain and enables of the macro; its two rows stay idle
xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16
xpath clk vdd re_q 0 0 pch_b sae idle_rwl0 idle_rwl1 rwl_en wwl_en vdd vssp 0 rf_sense_path

* rows 0 and 15, write and read
xwrow0 wsel0 vdd wwl_en vssp 0 vdd vdd wwl_b0 sky130_fd_sc_hd__nand3_1
xwrow15 wsel15 vdd wwl_en vssp 0 vdd vdd wwl_b15 sky130_fd_sc_hd__nand3_1
xrrow0 rsel0 vdd rwl_en vssp 0 vdd vdd rwl_b0 sky130_fd_sc_hd__nand3_1
xrrow15 rsel15 vdd rwl_en vssp 0 vdd vdd rwl_b15 sky130_fd_sc_hd__nand3_1
xwwl0 wwl_b0 0 wwl0 vdd 0 rf_wordline
xwwl15 wwl_b15 0 wwl15 vdd 0 rf_wordline
xrwl0 rwl_b0 0 rwl0 vdd 0 rf_wordline
xrwl15 rwl_b15 0 rwl15 vdd 0 rf_wordline
xwire_wwl0 wwl0 0 rf_wire_row
xwire_wwl15 wwl15 0 rf_wire_row
xwire_rwl0 rwl0 0 rf_wire_row
xwire_rwl15 rwl15 0 rf_wire_row

* the column under test with its write driver
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ wbl wblb pch_b sae vref rbl dout vdd vssp 0 rf_column
xdrv data wbl wblb vdd vssp 0 rf_write_driver
xload dout vdd 0 0 vdd vdd rdata sky130_fd_sc_hd__and2_1
xwire_control pch_b sae vref 0 rf_wire_control
xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xloads wwl0 rwl0 wwl15 rwl15 pch_b sae vref vdd vssp 0 rf_column_loads

* word 0 starts at 0 and word 15 at 1, so the first writes flip both
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

.options klu method=gear
.tran 50p 90n

* a read of cycle k is taken just before the edge of cycle k+1
.control
save v(dout) v(clk)
run
meas tran read0_first find v(dout) at=34.7n
meas tran read15_first find v(dout) at=44.7n
meas tran read0_second find v(dout) at=74.7n
meas tran read15_second find v(dout) at=84.7n
let half = @vdd[dc] / 2
let bits_lost = 0
if read0_first < half
  let bits_lost = bits_lost + 1
end
if read15_first > half
  let bits_lost = bits_lost + 1
end
if read0_second > half
  let bits_lost = bits_lost + 1
end
if read15_second < half
  let bits_lost = bits_lost + 1
end
print bits_lost
.endc
.end

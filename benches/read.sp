rf16x16 read access, every address and data bit rising and falling, end and middle rows, end rows just rewritten
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/read.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/rf_sleep_sequencer_cosim.so" delay=10p

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 135n

.control
set wr_singlescale
set wr_vecnames
* the read path of bit 0, for the SAE edge, the latch's split and the datasheet's waveforms
save v(xdut.rwl0) v(xdut.rwl15) v(xdut.rbl0) v(xdut.sae) v(xdut.xcol0.xsense_set_b) v(xdut.xcol0.xsense_reset_b) v(xdut.dout0)
+ v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* every column's RBL, for the read-0 slack to SAE
save v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8)
+ v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
* device bypass only after the operating point, which it can leave unsettled
stop when time > 1p
run
delete all
option bypass=1
resume
wrdata read_path.txt v(clk) v(xdut.rwl0) v(xdut.rwl15) v(xdut.rbl0) v(xdut.sae)
+ v(xdut.xcol0.xsense_set_b) v(xdut.xcol0.xsense_reset_b) v(xdut.dout0) v(rdata0)
wrdata read_waves.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
wrdata read_rbl.txt v(clk) v(xdut.sae) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8)
+ v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
.endc
.end

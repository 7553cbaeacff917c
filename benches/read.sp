rf16x16 read access, every address and data bit rising and falling, end and middle rows
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/read.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/rf_sleep_sequencer_cosim.so" delay=10p

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 115n

.control
set wr_singlescale
set wr_vecnames
* the read path of bit 0, for the SAE edge, the latch's split and the datasheet's waveforms
save v(xdut.rwl0) v(xdut.rwl15) v(xdut.rbl0) v(xdut.sae) v(xdut.xcol0.xsense_set_b) v(xdut.xcol0.xsense_reset_b) v(xdut.dout0)
+ v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
run
wrdata read_path.txt v(clk) v(xdut.rwl0) v(xdut.rwl15) v(xdut.rbl0) v(xdut.sae)
+ v(xdut.xcol0.xsense_set_b) v(xdut.xcol0.xsense_reset_b) v(xdut.dout0) v(rdata0)
wrdata read_waves.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.endc
.end

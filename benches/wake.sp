rf16x16 wake-up from the settled sleep point, SLEEP released just after an edge
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice
.include build/vectors/sleep_point.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/wake.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/rf_sleep_sequencer_cosim.so" delay=10p

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* SLEEP's flip-flop starts low like the others and takes the vector at the first edge
.ic v(xff_sleep.a_891_413)=0

* the sleep point settles VSS_P through leakage alone, so gmin is cut from 1e-12 to 1e-15
.options klu method=gear xtrtol=7 gmin=1e-15
.tran 250p 158n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(sleep) i(vmacro) v(xdut.vssp) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
+ @m.xdut.xfooter.xweak.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfooter.xmain.msky130_fd_pr__nfet_01v8[id]
* device bypass only after the operating point, which it can leave unsettled
stop when time > 1p
run
delete all
option bypass=1
resume
* the footer's own current, most of which circulates inside the macro and never reaches a supply pin
let footer_a = @m.xdut.xfooter.xweak.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xfooter.xmain.msky130_fd_pr__nfet_01v8[id]
wrdata wake_waves.txt v(clk) v(sleep) i(vmacro) footer_a v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
meas tran sleep_vssp_v find v(xdut.vssp) at=0
meas tran wake_vssp_v find v(xdut.vssp) at=55n
.endc
.end

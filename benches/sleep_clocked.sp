rf16x16 sleep current from the settled sleep point, clock running at 100 MHz
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice
.include build/vectors/sleep_point.spice

* the sequencer is its synthesized netlist at transistor level, because d_cosim draws no current
.model rf_stimulus d_source(input_file="$ROOT/build/vectors/sleep.vec")

* the clock keeps running, the sequencer's own gate stops it inside the macro
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* the SLEEP flip-flop starts high, as a core that has put the macro to sleep leaves it;
* its slave latch is set, because the operating point can leave it either way
.ic v(sleep)={vdd} v(xff_sleep.a_891_413)={vdd} v(xff_sleep.a_1059_315)=0

* the default gmin: its few nA are lost in the clock's current, and at 1e-15 every one of
* the small steps that the clock needs takes hundreds of iterations
.options klu method=gear xtrtol=7
.tran 100p 75n

.control
save i(vmacro) v(xdut.vssp) v(xdut.clamp) v(xdut.main_on) v(xdut.rdata_en)
run
set wr_singlescale
set wr_vecnames
wrdata sleep_clocked_waves.txt i(vmacro) v(xdut.vssp)
meas tran macro_a avg i(vmacro) from=35n to=75n
let sleep_na = -macro_a * 1e9
print sleep_na
meas tran sleep_vssp_v find v(xdut.vssp) at=75n
meas tran clamp_v find v(xdut.clamp) at=75n
meas tran main_on_v find v(xdut.main_on) at=75n
meas tran rdata_en_v find v(xdut.rdata_en) at=75n
.endc
.end

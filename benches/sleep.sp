rf16x16 sleep current from the settled sleep point, clock stopped
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice
.include build/vectors/checkerboard_cells.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/sleep.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/rf_sleep_sequencer_cosim.vvp"]

* clock stopped low
vclk clk_src 0 0

* gmin of 1e-15 instead of 1e-12, which alone would add some 7 nA across the junctions
.options klu method=gear xtrtol=7 gmin=1e-15
.tran 1n 200n

.meas tran macro_a avg i(vmacro) from=100n to=200n
.meas tran sleep_vssp_v find v(xdut.vssp) at=200n
.save i(vmacro) v(xdut.vssp) v(xdut.clamp) v(xdut.main_on) v(xdut.weak_on) v(xdut.rdata_en) v(xdut.active)
.meas tran clamp_v find v(xdut.clamp) at=200n
.meas tran main_on_v find v(xdut.main_on) at=200n
.meas tran rdata_en_v find v(xdut.rdata_en) at=200n
.end

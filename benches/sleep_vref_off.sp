rf16x16 sleep current with VREF switched off, clock stopped
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice
.include build/vectors/sleep_point_vref_off.spice

* the sequencer is its synthesized netlist at transistor level, because d_cosim draws no current
.model rf_stimulus d_source(input_file="$ROOT/build/vectors/sleep.vec")

* clock stopped low
vclk clk_src 0 0

* SLEEP's flip-flop starts low like the others and stays low with the clock stopped, so the
* sequencer stays asleep from its reset
.ic v(xff_sleep.a_891_413)=0

* gmin of 1e-15 instead of 1e-12, which alone would add some 7 nA across the junctions
* and would hold VSS_P below its settled level
.options klu method=gear xtrtol=7 gmin=1e-15
.tran 10n 200n 0 20n

.control
save i(vmacro) i(vref) v(xdut.vssp) v(xdut.clamp) v(xdut.main_on) v(xdut.rdata_en)

* the core switches the reference off for the whole sleep
alter @vref[pwl] = [ 0 0 1 0 ]
run
set wr_singlescale
set wr_vecnames
wrdata sleep_waves.txt i(vmacro) v(xdut.vssp)
meas tran macro_a avg i(vmacro) from=100n to=200n
let sleep_na = -macro_a * 1e9
print sleep_na
meas tran vref_a avg i(vref) from=100n to=200n
let vref_na = -vref_a * 1e9
print vref_na
meas tran sleep_vssp_v find v(xdut.vssp) at=200n
meas tran clamp_v find v(xdut.clamp) at=200n
meas tran main_on_v find v(xdut.main_on) at=200n
meas tran rdata_en_v find v(xdut.rdata_en) at=200n
.endc
.end

rf16x16 sleep current from the settled sleep point, clock stopped
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice
.include build/vectors/sleep_point.spice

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
* VSS_P settles through leakage alone. Where ngspice finds the operating point only by its
* transient fallback (tt), VSS_P starts some 0.1 V low and rises over about a millisecond, so
* the run lasts 5 ms and the current is averaged over its last 100 us, with the drift of VSS_P
* over the last millisecond printed beside it
.tran 1u 5m 0 50u

.control
save i(vmacro) v(xdut.vssp) v(xdut.clamp) v(xdut.main_on) v(xdut.rdata_en)
run
set wr_singlescale
set wr_vecnames
wrdata sleep_waves.txt i(vmacro) v(xdut.vssp)
meas tran macro_a avg i(vmacro) from=4.9m to=5m
let sleep_na = -macro_a * 1e9
print sleep_na
meas tran sleep_vssp_v find v(xdut.vssp) at=5m
meas tran vssp_4ms_v find v(xdut.vssp) at=4m
let vssp_drift_mv = (sleep_vssp_v - vssp_4ms_v) * 1e3
print vssp_drift_mv
meas tran clamp_v find v(xdut.clamp) at=5m
meas tran main_on_v find v(xdut.main_on) at=5m
meas tran rdata_en_v find v(xdut.rdata_en) at=5m
.endc
.end

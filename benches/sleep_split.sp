rf16x16 sleep current by block, clock stopped
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include build/split/rf16x16_split.spice
.include benches/rf_fixture.spice
.include build/vectors/sleep_point.spice

* the macro is the copy typed out by benches/sleep_split.py, with the sequencer and the
* always-on cells on supplies of their own
.model rf_stimulus d_source(input_file="$ROOT/build/vectors/sleep.vec")
vseq vdd_seq 0 {vdd}
vaon vdd_aon 0 {vdd}
vclk clk_src 0 0
.ic v(xff_sleep.a_891_413)=0

.options klu method=gear xtrtol=7 gmin=1e-15
.tran 10n 200n 0 20n

.control
save i(vmacro) i(vseq) i(vaon) v(xdut.vssp)
+ @m.xdut.xfooter.xweak.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfooter.xmain.msky130_fd_pr__nfet_01v8[id]
run
let footer_a = @m.xdut.xfooter.xweak.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xfooter.xmain.msky130_fd_pr__nfet_01v8[id]
meas tran macro_a avg i(vmacro) from=100n to=200n
meas tran sequencer_a avg i(vseq) from=100n to=200n
meas tran always_on_a avg i(vaon) from=100n to=200n
meas tran footer_a_avg avg footer_a from=100n to=200n
meas tran sleep_vssp_v find v(xdut.vssp) at=200n
let total_na = -(macro_a + sequencer_a + always_on_a) * 1e9
let sequencer_na = -sequencer_a * 1e9
let always_on_na = -always_on_a * 1e9
let footer_na = abs(footer_a_avg) * 1e9
let array_and_rest_na = -macro_a * 1e9 - footer_na
print total_na sequencer_na always_on_na footer_na array_and_rest_na
.endc
.end

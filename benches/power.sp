rf16x16 active power, one read and one write per cycle at 100 MHz
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/power.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/rf_sleep_sequencer_cosim.vvp"]

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 170n

* eight cycles of read and write, from edge 7 to edge 15
.meas tran macro_a avg i(vmacro) from=85n to=165n
.meas tran active_mw param='-macro_a*vdd*1000'
.save i(vmacro)
.end

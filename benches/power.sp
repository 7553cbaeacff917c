rf16x16 active power, one read and one write per cycle at 100 MHz
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture.spice

* the sequencer is its synthesized netlist at transistor level, because d_cosim draws no current
.model rf_stimulus d_source(input_file="$ROOT/build/vectors/power.vec")

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 218n

.control
set wr_singlescale
set wr_vecnames
save i(vmacro) i(vref) v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* device bypass only after the operating point, which it can leave unsettled
stop when time > 1p
run
delete all
option bypass=1
resume
wrdata power_waves.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* eight cycles of read and write, from edge 12 to edge 20
meas tran macro_a avg i(vmacro) from=135n to=215n
let active_mw = -macro_a * @vmacro[dc] * 1000
print active_mw
* the reference's own current, which recharges the sixteen sampled references
meas tran vref_a avg i(vref) from=135n to=215n
let vref_ua = -vref_a * 1e6
print vref_ua
.endc
.end

rf16x16 input hold, the macro clock behind the core's flip-flops
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture_lag.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/hold.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/rf_sleep_sequencer_cosim.so" delay=10p

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 130n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_macro) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* device bypass only after the operating point, which it can leave unsettled
stop when time > 1p
run
delete all
option bypass=1
resume
wrdata hold_waves.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
let half = @vdd[dc] / 2
meas tran lag_s trig v(clk) val=$&half rise=8 targ v(clk_macro) val=$&half rise=8
let lag_ns = lag_s * 1e9
print lag_ns
.endc
.end

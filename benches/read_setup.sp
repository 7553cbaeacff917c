rf16x16 reads with RADDR and RE changing their datasheet setup before CLK
.include netlist/wire_loads.spice
.include netlist/rf_sequencer.spice
.include netlist/rf_column.spice
.include netlist/rf16x16.spice
.include benches/rf_fixture_setup.spice

.model rf_stimulus d_source(input_file="$ROOT/build/vectors/read.vec")
.model rf_sleep_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/rf_sleep_sequencer_cosim.so" delay=10p

* late clocks of RADDR and RE behind the bench clock, set for ss_cold
* other corners give theirs with --at, because ngspice is not told the corner
* (sf_cold: --at raddr_late=7.975e-9 --at re_late=7.889e-9)
.param raddr_late=8.349n re_late=8.159n
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vclk_raddr clk_raddr_src 0 pulse(0 {vdd} {5n + raddr_late} 100p 100p 4.9n 10n)
vclk_re clk_re_src 0 pulse(0 {vdd} {5n + re_late} 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
* a nanosecond past the last edge, whose CLK rise times the fall of RE
.tran 250p 136n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(re) v(raddr0) v(raddr1) v(raddr2) v(raddr3)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
run
wrdata setup_pins.txt v(clk) v(re) v(raddr0) v(raddr1) v(raddr2) v(raddr3)
wrdata read_waves.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.endc
.end

rf16x16 active power by block, one read and one write per cycle at 100 MHz
.include netlist/wire_loads.spice
.include build/rtl/rf_sequencer_cells.spice
.include netlist/rf_column.spice
.include build/split/rf16x16_power_split.spice
.include benches/rf_fixture.spice

* the macro is the copy typed out by benches/power_split.py, each block on a supply of its own
.model rf_stimulus d_source(input_file="$ROOT/build/vectors/power.vec")
vseq vdd_seq 0 {vdd}
vhold vdd_hold 0 {vdd}
vlatch vdd_latch 0 {vdd}
vclock vdd_clock 0 {vdd}
vpulse vdd_pulse 0 {vdd}
vdecode vdd_decode 0 {vdd}
vwordline vdd_wordline 0 {vdd}
vsense_timing vdd_sense_timing 0 {vdd}
vcolumn vdd_column 0 {vdd}
vdriver vdd_driver 0 {vdd}
voutput vdd_output 0 {vdd}
vaon vdd_aon 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

.options klu method=gear xtrtol=7
.tran 250p 218n

.control
set wr_singlescale
set wr_vecnames
save i(vmacro) i(vref) i(vseq) i(vhold) i(vlatch) i(vclock) i(vpulse) i(vdecode) i(vwordline)
+ i(vsense_timing) i(vcolumn) i(vdriver) i(voutput) i(vaon)
stop when time > 1p
run
delete all
option bypass=1
resume
* eight cycles of read and write, as in bench power
meas tran macro_a avg i(vmacro) from=135n to=215n
meas tran seq_a avg i(vseq) from=135n to=215n
meas tran hold_a avg i(vhold) from=135n to=215n
meas tran latch_a avg i(vlatch) from=135n to=215n
meas tran clock_a avg i(vclock) from=135n to=215n
meas tran pulse_a avg i(vpulse) from=135n to=215n
meas tran decode_a avg i(vdecode) from=135n to=215n
meas tran wordline_a avg i(vwordline) from=135n to=215n
meas tran sense_timing_a avg i(vsense_timing) from=135n to=215n
meas tran column_a avg i(vcolumn) from=135n to=215n
meas tran driver_a avg i(vdriver) from=135n to=215n
meas tran output_a avg i(voutput) from=135n to=215n
meas tran aon_a avg i(vaon) from=135n to=215n
let rest_mw = -macro_a * @vmacro[dc] * 1000
let sequencer_mw = -seq_a * @vmacro[dc] * 1000
let hold_mw = -hold_a * @vmacro[dc] * 1000
let latch_mw = -latch_a * @vmacro[dc] * 1000
let clock_mw = -clock_a * @vmacro[dc] * 1000
let pulse_mw = -pulse_a * @vmacro[dc] * 1000
let decode_mw = -decode_a * @vmacro[dc] * 1000
let wordline_mw = -wordline_a * @vmacro[dc] * 1000
let sense_timing_mw = -sense_timing_a * @vmacro[dc] * 1000
let column_mw = -column_a * @vmacro[dc] * 1000
let driver_mw = -driver_a * @vmacro[dc] * 1000
let output_mw = -output_a * @vmacro[dc] * 1000
let always_on_mw = -aon_a * @vmacro[dc] * 1000
let total_mw = rest_mw + sequencer_mw + hold_mw + latch_mw + clock_mw + pulse_mw + decode_mw + wordline_mw + sense_timing_mw + column_mw + driver_mw + output_mw + always_on_mw
print total_mw rest_mw sequencer_mw hold_mw latch_mw clock_mw pulse_mw decode_mw wordline_mw sense_timing_mw column_mw driver_mw output_mw always_on_mw
.endc
.end

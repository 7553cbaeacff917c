* the d_cosim model is defined by each deck, because the path of the compiled
* verilator model depends on where the deck runs
* vdd and vss are unused here and keep the port list of the cell-level netlist,
* so either can be included under the same name

.subckt rf_sequencer CLK SLEEP RST_N CLAMP MAIN_ON WEAK_ON ACTIVE READY RDATA_EN ASLEEP VDD VSS

* the first element of each d_cosim vector is the most significant bit of the verilog port
ainputs [RST_N SLEEP CLK] [rst_n_d sleep_d clk_d] rf_sequencer_in
asequencer [rst_n_d sleep_d clk_d]
+ [asleep_d rdata_en_d ready_d active_d weak_on_d main_on_d clamp_d] rf_sleep_sequencer_cosim
aoutputs [asleep_d rdata_en_d ready_d active_d weak_on_d main_on_d clamp_d]
+ [ASLEEP RDATA_EN READY ACTIVE WEAK_ON MAIN_ON CLAMP] rf_sequencer_out

* both thresholds sit at vdd/2 because a band between them makes the bridge
* output x, and verilog counts 0 -> x -> 1 as two rising edges
.model rf_sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.model rf_sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends rf_sequencer

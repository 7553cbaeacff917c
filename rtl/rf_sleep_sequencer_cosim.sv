`timescale 1ns/1ps

module rf_sleep_sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [6:0] outputs
);

    // inputs = {rst_n, sleep, clk}
    // outputs = {asleep, rdata_en, ready, active, weak_on, main_on, clamp}
    rf_sleep_sequencer sequencer (
        .clk      (inputs[0]),
        .sleep    (inputs[1]),
        .rst_n    (inputs[2]),
        .clamp    (outputs[0]),
        .main_on  (outputs[1]),
        .weak_on  (outputs[2]),
        .active   (outputs[3]),
        .ready    (outputs[4]),
        .rdata_en (outputs[5]),
        .asleep   (outputs[6])
    );

endmodule

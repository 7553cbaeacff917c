`timescale 1ns/1ps

module tb_sequencer_reset;

    localparam real PERIOD = 10.0;
    // inputs change as a flip-flop's output would, after the rise
    localparam real LAUNCH = 0.4;
    localparam real SETTLE = 1.0;
    localparam real SAMPLE = 0.2;
    localparam real PROMPT = 0.1;
    localparam int HELD_EDGES = 4;
    localparam int WAKE_EDGES = 6;
    localparam int CASES = 15;
    localparam int SIGNALS = 9;
    localparam int PER_CASE = 2 * (1 + HELD_EDGES) * SIGNALS + WAKE_EDGES * (SIGNALS - 1) + 1;

    // power-up leaves every input unknown
    logic clk = 1'b0;
    logic rst_n;
    logic sleep;
    logic we, re;
    logic [3:0] waddr, raddr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic ready;

    rf16x16_model dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .SLEEP (sleep),
        .WE    (we),
        .WADDR (waddr),
        .WDATA (wdata),
        .RE    (re),
        .RADDR (raddr),
        .RDATA (rdata),
        .READY (ready)
    );

    always #(PERIOD / 2) clk = !clk;

    int samples = 0;
    int unknown = 0;
    int cases = 0;

    task automatic take(input string label, input string where, input string name,
                        input logic [15:0] value, input bit word);
        samples++;
        if ($isunknown(value) || (word && value !== 16'h0000)) begin
            unknown++;
            $display("UNKNOWN %0s %0s %0s is %0s at %0.1f ns", label, where, name,
                     word ? $sformatf("%h", value) : $sformatf("%b", value[0]), $realtime);
        end
    endtask

    // RDATA must also be low while the macro is asleep, and a high bit counts as a bad sample
    task automatic sample(input string label, input string where, input bit with_rdata);
        take(label, where, "CLAMP", 16'(dut.sequencer.clamp), 1'b0);
        take(label, where, "MAIN_ON", 16'(dut.sequencer.main_on), 1'b0);
        take(label, where, "WEAK_ON", 16'(dut.sequencer.weak_on), 1'b0);
        take(label, where, "ACTIVE", 16'(dut.sequencer.active), 1'b0);
        take(label, where, "sequencer READY", 16'(dut.sequencer.ready), 1'b0);
        take(label, where, "RDATA_EN", 16'(dut.sequencer.rdata_en), 1'b0);
        take(label, where, "ASLEEP", 16'(dut.sequencer.asleep), 1'b0);
        take(label, where, "READY", 16'(ready), 1'b0);
        if (with_rdata) take(label, where, "RDATA", rdata, 1'b1);
    endtask

    task automatic sample_edges(input string label, input string phase, input int edges,
                                input bit with_rdata);
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            @(clk);
            #SETTLE sample(label, $sformatf("%0s edge %0d", phase, edge_index + 1), with_rdata);
        end
    endtask

    // starts and ends at a rise plus LAUNCH
    task automatic reset_and_wake(input string label, input bit low_phase);
        if (low_phase) begin
            @(negedge clk);
            #LAUNCH;
        end

        // asserted, with SLEEP high as a core holds it through reset
        rst_n = 1'b0;
        sleep = 1'b1;
        we = 1'b0;
        re = 1'b0;
        waddr = 4'd0;
        raddr = 4'd0;
        wdata = 16'h0000;
        #PROMPT sample(label, "asserted", 1'b1);
        sample_edges(label, "asserted", HELD_EDGES, 1'b1);

        // released while SLEEP stays high, so the macro stays asleep
        @(posedge clk);
        #LAUNCH rst_n = 1'b1;
        #PROMPT sample(label, "released", 1'b1);
        sample_edges(label, "released", HELD_EDGES, 1'b1);

        // wake; RDATA stays undefined until the first read
        @(posedge clk);
        #LAUNCH sleep = 1'b0;
        sample_edges(label, "wake", WAKE_EDGES, 1'b0);

        // word 0 is written with zeros, so its first read must return zeros
        @(posedge clk);
        #LAUNCH we = 1'b1;
        @(posedge clk);
        #LAUNCH we = 1'b0;
        re = 1'b1;
        @(posedge clk);
        #LAUNCH re = 1'b0;
        #(PERIOD - LAUNCH - SAMPLE) take(label, "first read", "RDATA", rdata, 1'b1);
        @(posedge clk);
        #LAUNCH cases++;
    endtask

    // sleep high for entry edges, then low for wake edges, from the awake state
    task automatic reset_case(input string label, input int entry, input int wake,
                              input bit low_phase);
        for (int edge_index = 0; edge_index < entry + wake; edge_index++) begin
            sleep = edge_index < entry;
            @(posedge clk);
            #LAUNCH;
        end
        reset_and_wake({label, low_phase ? "/low" : "/high"}, low_phase);
    endtask

    initial begin
        int unreached;

        repeat (2) @(posedge clk);
        #LAUNCH reset_and_wake("power-up", 1'b0);

        for (int phase = 0; phase < 2; phase++) begin
            reset_case("awake", 0, 0, phase[0]);
            reset_case("s", 1, 0, phase[0]);
            reset_case("s+1", 2, 0, phase[0]);
            reset_case("s+2", 3, 0, phase[0]);
            reset_case("asleep", 6, 0, phase[0]);
            reset_case("w", 6, 1, phase[0]);
            reset_case("w+1", 6, 2, phase[0]);
        end

        // RST_N while awake is a datasheet misuse that the model counts, so its count is no failure here
        unreached = CASES * PER_CASE - samples;
        if (unreached < 0) unreached = -unreached;
        $display("cases %0d samples %0d unknown %0d unreached %0d model violations %0d", cases,
                 samples, unknown, unreached, dut.violations);
        $display("reset_unknown_outputs = %0d", unknown + unreached);
        $display("finished");
        $finish;
    end

endmodule

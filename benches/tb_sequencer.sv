`timescale 1ns/1ps

module tb_sequencer;

    parameter int MAX_ROWS = 2048;

    localparam real PERIOD = 10.0;
    // inputs change as a flip-flop's output would, after the rise
    localparam real LAUNCH = 0.4;
    localparam real SETTLE = 1.0;
    localparam real SAMPLE = 0.2;
    localparam int OUTPUTS = 7;
    localparam int WORDS = 16;
    localparam int BACKGROUNDS = 6;
    localparam logic [OUTPUTS-1:0] AWAKE = 7'b0111110;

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

    // one row per cycle, the table first and the march after it
    string labels [MAX_ROWS];
    logic reset_at [MAX_ROWS];
    logic sleep_at [MAX_ROWS];
    logic gate_at [MAX_ROWS];
    logic accept_at [MAX_ROWS];
    logic [OUTPUTS-1:0] rise_at [MAX_ROWS];
    logic [OUTPUTS-1:0] fall_at [MAX_ROWS];
    logic we_at [MAX_ROWS];
    logic [3:0] waddr_at [MAX_ROWS];
    logic [15:0] wdata_at [MAX_ROWS];
    logic re_at [MAX_ROWS];
    logic [3:0] raddr_at [MAX_ROWS];
    logic rdata_checked [MAX_ROWS];
    logic [15:0] rdata_at [MAX_ROWS];
    int rows = 0;
    int table_rows = 0;

    int planned = 0;
    int checked = 0;
    int failed = 0;

    function automatic string output_name(int bit_index);
        case (bit_index)
            6: return "CLAMP";
            5: return "MAIN_ON";
            4: return "WEAK_ON";
            3: return "ACTIVE";
            2: return "READY";
            1: return "RDATA_EN";
            default: return "ASLEEP";
        endcase
    endfunction

    function automatic bit add_row(string label, logic sleep_value, logic gate_value,
                                   logic accept_value, logic [OUTPUTS-1:0] rise_value,
                                   logic [OUTPUTS-1:0] fall_value, logic we_value,
                                   logic [3:0] waddr_value, logic [15:0] wdata_value,
                                   logic re_value, logic [3:0] raddr_value,
                                   logic rdata_check, logic [15:0] rdata_value);
        if (rows == MAX_ROWS) return 1'b0;
        labels[rows] = label;
        reset_at[rows] = label == "reset";
        sleep_at[rows] = sleep_value;
        gate_at[rows] = gate_value;
        accept_at[rows] = accept_value;
        rise_at[rows] = rise_value;
        fall_at[rows] = fall_value;
        we_at[rows] = we_value;
        waddr_at[rows] = waddr_value;
        wdata_at[rows] = wdata_value;
        re_at[rows] = re_value;
        raddr_at[rows] = raddr_value;
        rdata_checked[rows] = rdata_check;
        rdata_at[rows] = rdata_value;
        rows++;
        return 1'b1;
    endfunction

    task automatic read_table(input string path);
        int file;
        int fields;
        string line, label, expected;
        int sleep_value, gate_value, accept_value, we_value, re_value, waddr_value, raddr_value;
        logic [OUTPUTS-1:0] rise_value, fall_value;
        logic [15:0] wdata_value, rdata_value;
        bit rdata_check;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open table '%s'", path);
            failed++;
            return;
        end
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %d %d %d %b %b %d %d %h %d %d %s", label, sleep_value,
                             gate_value, accept_value, rise_value, fall_value, we_value,
                             waddr_value, wdata_value, re_value, raddr_value, expected);
            rdata_check = 1'b1;
            if (expected == "-") rdata_check = 1'b0;
            else if (expected == "x") rdata_value = 'x;
            else if ($sscanf(expected, "%h", rdata_value) != 1) fields = 0;
            if (fields != 12 || !add_row(label, sleep_value[0], gate_value[0], accept_value[0],
                                         rise_value, fall_value, we_value[0], waddr_value[3:0],
                                         wdata_value, re_value[0], raddr_value[3:0],
                                         rdata_check, rdata_value)) begin
                $display("ERROR unparsed table line: %s", line);
                failed++;
            end
        end
        $fclose(file);
        table_rows = rows;
        if (rows == 0) begin
            $display("ERROR table '%s' holds no rows", path);
            failed++;
        end
    endtask

    // march c- with each background as the first value and its complement as
    // the second; a read and a write of one word take separate cycles, because
    // the model returns unknown data for both in one cycle
    logic [15:0] held;
    bit held_known;

    task automatic march_read(input string label, input int word, input logic [15:0] value);
        if (!add_row(label, 1'b0, 1'b0, 1'b1, AWAKE, AWAKE, 1'b0, 4'd0, 16'h0000, 1'b1,
                     word[3:0], 1'b1, value))
            failed++;
        held = value;
        held_known = 1'b1;
    endtask

    task automatic march_write(input string label, input int word, input logic [15:0] value);
        if (!add_row(label, 1'b0, 1'b0, 1'b1, AWAKE, AWAKE, 1'b1, word[3:0], value, 1'b0, 4'd0,
                     held_known, held))
            failed++;
    endtask

    task automatic march_element(input string label, input bit up, input bit read_first,
                                 input logic [15:0] read_value, input bit write_second,
                                 input logic [15:0] write_value);
        for (int step = 0; step < WORDS; step++) begin
            int word = up ? step : WORDS - 1 - step;
            if (read_first) march_read(label, word, read_value);
            if (write_second) march_write(label, word, write_value);
        end
    endtask

    task automatic add_march();
        logic [15:0] backgrounds [BACKGROUNDS] = '{16'h5555, 16'h3333, 16'h0f0f, 16'h00ff,
                                                   16'h0000, 16'hffff};
        held_known = 1'b0;
        for (int index = 0; index < BACKGROUNDS; index++) begin
            logic [15:0] zero = backgrounds[index];
            logic [15:0] one = ~backgrounds[index];
            march_element($sformatf("march/%h/w0", zero), 1'b1, 1'b0, zero, 1'b1, zero);
            march_element($sformatf("march/%h/r0w1", zero), 1'b1, 1'b1, zero, 1'b1, one);
            march_element($sformatf("march/%h/r1w0", zero), 1'b1, 1'b1, one, 1'b1, zero);
            march_element($sformatf("march/%h/r0w1d", zero), 1'b0, 1'b1, zero, 1'b1, one);
            march_element($sformatf("march/%h/r1w0d", zero), 1'b0, 1'b1, one, 1'b1, zero);
            march_element($sformatf("march/%h/r0", zero), 1'b1, 1'b1, zero, 1'b0, zero);
        end
    endtask

    // checks
    task automatic report(input int row, input string where, input string name,
                          input string expected, input string observed);
        failed++;
        $display("FAIL %0s %0s %0s expected %0s got %0s at %0.1f ns", labels[row], where, name,
                 expected, observed, $realtime);
    endtask

    task automatic check_bit(input int row, input string where, input string name,
                             input logic expected, input logic observed);
        checked++;
        if (observed !== expected)
            report(row, where, name, $sformatf("%b", expected), $sformatf("%b", observed));
    endtask

    task automatic check_word(input int row, input string where, input string name,
                              input logic [15:0] expected, input logic [15:0] observed);
        checked++;
        if (observed !== expected)
            report(row, where, name, $sformatf("%h", expected), $sformatf("%h", observed));
    endtask

    task automatic check_outputs(input int row, input string where,
                                 input logic [OUTPUTS-1:0] expected);
        logic [OUTPUTS-1:0] observed;
        observed = {dut.sequencer.clamp, dut.sequencer.main_on, dut.sequencer.weak_on,
                    dut.sequencer.active, dut.sequencer.ready, dut.sequencer.rdata_en,
                    dut.sequencer.asleep};
        for (int index = OUTPUTS - 1; index >= 0; index--)
            check_bit(row, where, output_name(index), expected[index], observed[index]);
        if (expected[1] === 1'b0) check_word(row, where, "RDATA while RDATA_EN low", 16'h0000, rdata);
    endtask

    function automatic int planned_checks();
        int count = 1;
        for (int row = 0; row < rows; row++) begin
            count += 2 + 2 * OUTPUTS + (rdata_checked[row] ? 1 : 0);
            count += (rise_at[row][1] === 1'b0 ? 1 : 0) + (fall_at[row][1] === 1'b0 ? 1 : 0);
        end
        return count;
    endfunction

    task automatic launch(input int row);
        if (row < rows) begin
            rst_n = !reset_at[row];
            sleep = sleep_at[row];
            we = we_at[row];
            waddr = waddr_at[row];
            wdata = wdata_at[row];
            re = re_at[row];
            raddr = raddr_at[row];
        end else begin
            we = 1'b0;
            re = 1'b0;
        end
    endtask

    task automatic check_rdata(input int row);
        if (rdata_checked[row]) check_word(row, "end", "RDATA", rdata_at[row], rdata);
    endtask

    initial begin
        string path;
        int unreached;

        if (!$value$plusargs("table=%s", path)) path = "tests/cases/sequencer_model.txt";
        read_table(path);
        if (rows > 0) add_march();
        planned = planned_checks();

        // row inputs launch after the rise before their own, the first before the first rise
        #LAUNCH launch(0);
        #(PERIOD / 2 - LAUNCH - SAMPLE);
        for (int row = 0; row < rows; row++) begin
            if (row > 0) check_rdata(row - 1);
            check_bit(row, "before rise", "READY", accept_at[row], ready);

            @(posedge clk);
            #LAUNCH launch(row + 1);
            #(SETTLE - LAUNCH);
            check_outputs(row, "rise", rise_at[row]);
            check_bit(row, "rise", "gated clock", gate_at[row], dut.sequencer.clk);

            @(negedge clk);
            #SETTLE;
            check_outputs(row, "fall", fall_at[row]);
            #(PERIOD / 2 - SETTLE - SAMPLE);
        end
        if (rows > 0) check_rdata(rows - 1);

        checked++;
        if (dut.violations != 0) begin
            failed += dut.violations;
            $display("FAIL model counted %0d setup, hold or RST_N violations", dut.violations);
        end

        unreached = planned > checked ? planned - checked : checked - planned;
        $display("rows %0d (table %0d) checks %0d of %0d failed %0d unreached %0d", rows,
                 table_rows, checked, planned, failed, unreached);
        $display("failures = %0d", failed + unreached);
        $display("finished");
        $finish;
    end

endmodule

`timescale 1ns/1ps

module tb_sequencer_turnback;

    parameter bit GATED = 1'b1;
    parameter int MAX_ROWS = 256;

    localparam real PERIOD = 10.0;
    localparam real HOLD = 0.5;
    localparam real SETTLE = 1.0;
    localparam int OUTPUTS = 7;

    logic clk = 1'b0;
    logic rst_n;
    logic sleep = 1'b1;
    logic enable;
    logic gclk;
    logic clamp, main_on, weak_on, active, ready, rdata_en, asleep;

    // clock gate as the top netlist places it: a latch open while CLK is low, enabled by
    // MUX2I(READY, ASLEEP, SLEEP), so it is shut while asleep with SLEEP high and while
    // awake with SLEEP low
    always_latch begin
        if (!clk) enable = sleep ? !asleep : !ready;
    end

    assign gclk = GATED ? (clk && enable) : clk;

    rf_sleep_sequencer dut (
        .clk      (gclk),
        .rst_n    (rst_n),
        .sleep    (sleep),
        .clamp    (clamp),
        .main_on  (main_on),
        .weak_on  (weak_on),
        .active   (active),
        .ready    (ready),
        .rdata_en (rdata_en),
        .asleep   (asleep)
    );

    // table of expected values
    reg [8*16-1:0] labels [MAX_ROWS];
    logic sleep_at [MAX_ROWS];
    logic gate_at [MAX_ROWS];
    logic accept_at [MAX_ROWS];
    logic [OUTPUTS-1:0] rise_at [MAX_ROWS];
    logic [OUTPUTS-1:0] fall_at [MAX_ROWS];
    int rows = 0;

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

    task automatic read_table(input string path);
        int file;
        int fields;
        string line;
        reg [8*16-1:0] label;
        int sleep_value, gate_value, accept_value;
        logic [OUTPUTS-1:0] rise_value, fall_value;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open table '%s'", path);
            failed++;
            return;
        end
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %d %d %d %b %b", label, sleep_value, gate_value,
                             accept_value, rise_value, fall_value);
            if (fields != 6 || rows == MAX_ROWS) begin
                $display("ERROR unparsed table line: %s", line);
                failed++;
                continue;
            end
            labels[rows] = label;
            sleep_at[rows] = sleep_value[0];
            gate_at[rows] = gate_value[0];
            accept_at[rows] = accept_value[0];
            rise_at[rows] = rise_value;
            fall_at[rows] = fall_value;
            rows++;
        end
        $fclose(file);
        if (rows == 0) begin
            $display("ERROR table '%s' holds no rows", path);
            failed++;
        end
    endtask

    task automatic check_bit(input int row, input string edge_name, input string name,
                             input logic expected, input logic observed);
        checked++;
        if (observed !== expected) begin
            failed++;
            $display("FAIL %0s %0s %0s expected %b got %b at %0.1f ns", labels[row], edge_name,
                     name, expected, observed, $realtime);
        end
    endtask

    task automatic check_outputs(input int row, input string edge_name,
                                 input logic [OUTPUTS-1:0] expected);
        logic [OUTPUTS-1:0] observed;
        observed = {clamp, main_on, weak_on, active, ready, rdata_en, asleep};
        for (int index = OUTPUTS - 1; index >= 0; index--)
            check_bit(row, edge_name, output_name(index), expected[index], observed[index]);
    endtask

    function automatic bit is_reset(int row);
        return labels[row] == "reset";
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("table=%s", path)) path = "tests/cases/sequencer_turnback.txt";
        read_table(path);
        planned = rows * (2 * OUTPUTS + 1 + (GATED ? 1 : 0));

        if (rows > 0) begin
            rst_n = !is_reset(0);
            sleep = sleep_at[0];
        end

        // each row starts two settle times after the falling edge before it
        #(2 * SETTLE);
        for (int row = 0; row < rows; row++) begin
            #(PERIOD / 2 - 2 * SETTLE - 0.2);
            check_bit(row, "before rise", "READY", accept_at[row], ready);

            #0.2 clk = 1'b1;
            #HOLD sleep = sleep_at[row + 1 < rows ? row + 1 : row];
            #(SETTLE - HOLD);
            check_outputs(row, "rise", rise_at[row]);
            if (GATED) check_bit(row, "rise", "gated clock", gate_at[row], gclk);

            #(PERIOD / 2 - SETTLE) clk = 1'b0;
            #SETTLE;
            check_outputs(row, "fall", fall_at[row]);

            #SETTLE rst_n = !(row + 1 < rows && is_reset(row + 1));
        end

        $display("rows %0d checks %0d failed %0d unreached %0d", rows, checked, failed,
                 planned - checked);
        $display("finished");
        $finish;
    end

endmodule

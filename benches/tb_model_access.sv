`timescale 1ns/1ps

module tb_model_access;

    parameter real T_CLOCK_WORDLINE = 1.20;
    parameter real T_SENSE_ENABLE = 2.30;
    parameter real C_RBL_FF = 26.0;
    parameter real I_READ_UA = 30.0;
    parameter real SWING_V = 0.40;
    parameter real T_LATCH = 0.60;
    parameter real T_OUTPUT = 0.40;

    // inputs change as a flip-flop's output would, after the rise
    parameter real LAUNCH = 0.4;

    localparam real PERIOD = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sleep = 1'b1;
    logic we = 1'b0, re = 1'b0;
    logic [3:0] waddr = '0, raddr = '0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic ready;

    rf16x16_model #(
        .T_CLOCK_WORDLINE (T_CLOCK_WORDLINE),
        .T_SENSE_ENABLE   (T_SENSE_ENABLE),
        .C_RBL_FF         (C_RBL_FF),
        .I_READ_UA        (I_READ_UA),
        .SWING_V          (SWING_V),
        .T_LATCH          (T_LATCH),
        .T_OUTPUT         (T_OUTPUT)
    ) dut (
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

    int errors = 0;
    real worst = 0.0;
    realtime last_change;
    realtime rise;

    always @(rdata) last_change = $realtime;

    task automatic cycle(input logic write, input logic [3:0] write_address, input logic [15:0] data,
                         input logic read, input logic [3:0] read_address);
        @(posedge clk);
        #LAUNCH;
        we = write;
        waddr = write_address;
        wdata = data;
        re = read;
        raddr = read_address;
    endtask

    // a read accepted at the next rise, timed from that rise to the last change of RDATA
    task automatic timed_read(input logic [3:0] address, input logic [15:0] expected);
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, address);
        @(posedge clk);
        rise = $realtime;
        #(PERIOD - 0.1);
        if (rdata !== expected) begin
            errors++;
            $display("read of word %0d gave %h, expected %h", address, rdata, expected);
        end else if (last_change > rise) begin
            if (last_change - rise > worst) worst = last_change - rise;
        end else begin
            errors++;
            $display("read of word %0d left RDATA unchanged", address);
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #LAUNCH rst_n = 1'b1;
        @(posedge clk);
        #LAUNCH sleep = 1'b0;

        // SLEEP is sampled low at w, and the first access is accepted at w+2
        cycle(1'b0, 4'd0, 16'h0000, 1'b0, 4'd0);
        cycle(1'b1, 4'd5, 16'h0000, 1'b0, 4'd0);
        @(negedge clk);
        #1;
        if (ready !== 1'b1) begin
            errors++;
            $display("READY is %b before w+2", ready);
        end

        // both values in every bit, as the transistor bench reads them
        cycle(1'b1, 4'd10, 16'hFFFF, 1'b0, 4'd0);
        timed_read(4'd5, 16'h0000);
        timed_read(4'd10, 16'hFFFF);
        timed_read(4'd5, 16'h0000);

        $display("bitline_ns = %0.4f", dut.T_BITLINE);
        $display("sense_ns = %0.4f", dut.T_SENSE);
        $display("model_access_ns = %0.4f", worst);
        $display("violations = %0d", dut.violations);
        $display("errors = %0d", errors);
        $display("finished");
        $finish;
    end

endmodule

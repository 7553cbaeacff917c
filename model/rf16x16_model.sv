`timescale 1ns/1ps

module rf16x16_model #(
    // read access terms from the block simulations, ns, fF, uA and V
    // the defaults are those of ss_cold in the CI run of commit 17c71d1
    parameter real T_CLOCK_WORDLINE = 1.162,
    parameter real T_SENSE_ENABLE = 2.338,
    parameter real C_RBL_FF = 27.54,
    parameter real I_READ_UA = 118.9,
    parameter real SWING_V = 0.648,
    parameter real T_LATCH = 0.999,
    parameter real T_OUTPUT = 0.171,

    // input setup and hold at the macro pins, ns, the worst of ss_cold, sf_cold and ff_hot; a
    // negative hold lets the input change before the rise, and is checked as zero
    parameter real T_SETUP_RADDR = 2.196,
    parameter real T_HOLD_RADDR = -0.975,
    parameter real T_SETUP_WADDR = 2.196,
    parameter real T_HOLD_WADDR = -0.975,
    parameter real T_SETUP_WDATA = 2.181,
    parameter real T_HOLD_WDATA = -0.975,
    parameter real T_SETUP_WE = 2.313,
    parameter real T_HOLD_WE = -1.048,
    parameter real T_SETUP_RE = 2.313,
    parameter real T_HOLD_RE = -1.048,
    parameter real T_SETUP_SLEEP = 2.847,
    parameter real T_HOLD_SLEEP = -0.973,

    parameter int N_WEAK = 1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        SLEEP,
    input  logic        WE,
    input  logic [3:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RE,
    input  logic [3:0]  RADDR,
    output logic [15:0] RDATA,
    output logic        READY
);

    // the bitline term is the swing over I_read into C_RBL (fF x V / uA = ns)
    // the latch decides at the later of the developed bitline and SAE from the delay chain
    localparam real T_BITLINE = C_RBL_FF * SWING_V / I_READ_UA;
    localparam real T_DEVELOPED = T_CLOCK_WORDLINE + T_BITLINE;
    localparam real T_SENSE = (T_DEVELOPED > T_SENSE_ENABLE) ? T_DEVELOPED : T_SENSE_ENABLE;
    localparam real T_ACCESS = T_SENSE + T_LATCH + T_OUTPUT;

    logic clamp, main_on, weak_on, active, ready, rdata_en, asleep;
    logic gate_enable;
    logic sequencer_clock;

    logic [15:0] words [16];
    logic [15:0] sensed;
    logic valid;
    int violations = 0;

    // sequencer behind its always-on clock gate, a latch open while CLK is low; the gate
    // is shut while asleep with SLEEP high and while awake with SLEEP low
    always_latch begin
        if (!CLK) gate_enable = SLEEP ? !asleep : !ready;
    end

    assign sequencer_clock = CLK && gate_enable;

    rf_sleep_sequencer #(.N_WEAK(N_WEAK)) sequencer (
        .clk      (sequencer_clock),
        .rst_n    (RST_N),
        .sleep    (SLEEP),
        .clamp    (clamp),
        .main_on  (main_on),
        .weak_on  (weak_on),
        .active   (active),
        .ready    (ready),
        .rdata_en (rdata_en),
        .asleep   (asleep)
    );

    assign READY = ready;
    // RDATA stays low after RDATA_EN rises until the first read's sense instant, because
    // the sense latches lose their word in sleep
    assign RDATA = (rdata_en && valid) ? sensed : 16'h0000;

    always @(rdata_en) if (rdata_en !== 1'b1) valid = 1'b0;

    // setup and hold
    realtime clock_rise = -1.0e9;
    realtime raddr_change = -1.0e9, waddr_change = -1.0e9, wdata_change = -1.0e9;
    realtime we_change = -1.0e9, re_change = -1.0e9, sleep_change = -1.0e9;
    bit read_taken, write_taken;
    logic [3:0] read_address, write_address;

    task automatic violation(input string name, input string kind);
        violations++;
        $display("rf16x16_model: %0s %0s violation at %0.3f ns", name, kind, $realtime);
    endtask

    function automatic bit setup_missed(input realtime changed, input real setup);
        return $realtime - changed < setup;
    endfunction

    function automatic bit hold_missed(input real hold);
        return $realtime - clock_rise < hold;
    endfunction

    always @(RADDR) begin
        raddr_change = $realtime;
        if (read_taken && hold_missed(T_HOLD_RADDR)) begin
            violation("RADDR", "hold");
            corrupt_read();
        end
    end

    always @(RE) begin
        re_change = $realtime;
        if (read_taken && hold_missed(T_HOLD_RE)) begin
            violation("RE", "hold");
            corrupt_read();
        end
    end

    always @(WADDR) begin
        waddr_change = $realtime;
        if (write_taken && hold_missed(T_HOLD_WADDR)) begin
            violation("WADDR", "hold");
            for (int word = 0; word < 16; word++) words[word] = 'x;
        end
    end

    always @(WDATA) begin
        wdata_change = $realtime;
        if (write_taken && hold_missed(T_HOLD_WDATA)) begin
            violation("WDATA", "hold");
            words[write_address] = 'x;
        end
    end

    always @(WE) begin
        we_change = $realtime;
        if (write_taken && hold_missed(T_HOLD_WE)) begin
            violation("WE", "hold");
            words[write_address] = 'x;
        end
    end

    always @(SLEEP) begin
        sleep_change = $realtime;
        if (hold_missed(T_HOLD_SLEEP)) violation("SLEEP", "hold");
    end

    // read path
    logic [15:0] pending;
    event read_resolved;
    int read_count = 0;

    task automatic corrupt_read();
        pending = 'x;
    endtask

    always @(posedge CLK) begin
        bit read_now, write_now;
        logic [15:0] written;

        clock_rise = $realtime;
        if (setup_missed(sleep_change, T_SETUP_SLEEP)) violation("SLEEP", "setup");

        // WE and RE count only at edges where READY is high
        read_now = ready === 1'b1 && RE !== 1'b0;
        write_now = ready === 1'b1 && WE !== 1'b0;
        if (ready === 1'b1 && setup_missed(re_change, T_SETUP_RE)) violation("RE", "setup");
        if (ready === 1'b1 && setup_missed(we_change, T_SETUP_WE)) violation("WE", "setup");
        if (ready === 1'bx) begin
            read_now = 1'b1;
            write_now = 1'b1;
        end
        read_taken = read_now;
        write_taken = write_now;
        read_address = RADDR;
        write_address = WADDR;

        if (write_now) begin
            written = (WE === 1'b1 && ready === 1'b1) ? WDATA : 'x;
            if (setup_missed(wdata_change, T_SETUP_WDATA)) begin
                violation("WDATA", "setup");
                written = 'x;
            end
            if (setup_missed(waddr_change, T_SETUP_WADDR) || $isunknown(WADDR)) begin
                if (setup_missed(waddr_change, T_SETUP_WADDR)) violation("WADDR", "setup");
                for (int word = 0; word < 16; word++) words[word] = 'x;
            end else begin
                words[WADDR] = written;
            end
        end

        if (read_now) begin
            if ((RE === 1'b1 && ready === 1'b1) && !$isunknown(RADDR)
                && !setup_missed(raddr_change, T_SETUP_RADDR))
                pending = words[RADDR];
            else
                pending = 'x;
            if (setup_missed(raddr_change, T_SETUP_RADDR)) violation("RADDR", "setup");

            // a read and a write of one word in one cycle
            if (write_now && (WADDR === RADDR || $isunknown(WADDR))) pending = 'x;
            read_count++;
            fork
                resolve(read_count);
            join_none
        end
    end

    // RDATA holds the old word up to the sense instant and takes the new one at the access time
    task automatic resolve(input int which);
        #(T_SENSE);
        if (which != read_count) return;
        if (rdata_en === 1'b1) valid = 1'b1;
        sensed = 'x;
        #(T_ACCESS - T_SENSE);
        if (which != read_count) return;
        sensed = pending;
        -> read_resolved;
    endtask

    // the sense and SR latches sit on VSS_P, so an opened footer loses the last word
    always @(negedge main_on) sensed = 'x;

    initial begin
        sensed = 'x;
        valid = 1'b0;
        for (int word = 0; word < 16; word++) words[word] = 'x;
    end

    // RST_N is for power-up and sleep only
    always @(negedge RST_N) begin
        if (asleep === 1'b0) begin
            violation("RST_N", "assertion while awake");
            if (write_taken) words[write_address] = 'x;
        end
    end

endmodule

`timescale 1ns/1ps

module rf_sleep_sequencer #(
    parameter int N_WEAK = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic clamp,
    output logic main_on,
    output logic weak_on,
    output logic active,
    output logic ready,
    output logic rdata_en,
    output logic asleep
);

    localparam int COUNT_WIDTH = (N_WEAK > 1) ? $clog2(N_WEAK) : 1;

    typedef enum logic [2:0] {
        ASLEEP,
        WAKING,
        AWAKE,
        STOPPED,
        CLAMPED
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] weak_count;
    logic awake;
    logic clamp_rise;
    logic clamp_fall;
    logic periphery_on;

    // rising-edge sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= ASLEEP;
            weak_count <= '0;
            weak_on    <= 1'b0;
            main_on    <= 1'b0;
            clamp_rise <= 1'b1;
            awake      <= 1'b0;
            asleep     <= 1'b1;
        end else begin
            case (state)
                ASLEEP: begin
                    if (!sleep) begin
                        weak_on    <= 1'b1;
                        weak_count <= '0;
                        asleep     <= 1'b0;
                        state      <= WAKING;
                    end
                end

                // a wake runs to its end whatever SLEEP does
                WAKING: begin
                    if (weak_count == COUNT_WIDTH'(N_WEAK - 1)) begin
                        main_on    <= 1'b1;
                        clamp_rise <= 1'b0;
                        awake      <= 1'b1;
                        state      <= AWAKE;
                    end else begin
                        weak_count <= weak_count + 1'b1;
                    end
                end

                AWAKE: begin
                    if (sleep) begin
                        awake <= 1'b0;
                        state <= STOPPED;
                    end
                end

                // turn back before the clamp rises
                STOPPED: begin
                    if (sleep) begin
                        clamp_rise <= 1'b1;
                        state      <= CLAMPED;
                    end else begin
                        awake <= 1'b1;
                        state <= AWAKE;
                    end
                end

                // turn back with the footer still closed
                CLAMPED: begin
                    if (sleep) begin
                        main_on <= 1'b0;
                        weak_on <= 1'b0;
                        asleep  <= 1'b1;
                        state   <= ASLEEP;
                    end else begin
                        clamp_rise <= 1'b0;
                        awake      <= 1'b1;
                        state      <= AWAKE;
                    end
                end

                default: state <= ASLEEP;
            endcase
        end
    end

    // falling-edge outputs
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clamp_fall   <= 1'b1;
            rdata_en     <= 1'b0;
            periphery_on <= 1'b0;
        end else begin
            clamp_fall   <= clamp_rise;
            rdata_en     <= ~clamp_rise;
            periphery_on <= awake;
        end
    end

    // clamp rises on a rising edge and falls on a falling edge, so it is the
    // OR of two registers whose high times overlap by half a cycle
    assign clamp  = clamp_rise | clamp_fall;
    assign active = periphery_on;
    assign ready  = periphery_on;

endmodule

`timescale 1ns/1ps

module wake_seq (
    input  logic       clk,
    input  logic       sleep,
    input  logic [1:0] wake,
    input  logic       rst_n,
    output logic       clamp,
    output logic       fbb,
    output logic       ready
);

    // clamp high is asleep, ready high is awake, neither is waking
    logic [1:0] remaining;
    logic [1:0] edges;
    logic       clamp_next, fbb_next, ready_next;
    logic [1:0] remaining_next;

    // zero counts as one
    always_comb edges = (wake == 2'd0) ? 2'd1 : wake;

    // next state as conditional operators rather than if, so that an unknown SLEEP makes the
    // state unknown in simulation where if would take it as 0; the choices are those of the if
    // chain, so synthesis sees the same logic
    always_comb begin
        clamp_next     = sleep ? 1'b1 : clamp ? 1'b0 : clamp;
        fbb_next       = sleep ? 1'b0 : clamp ? 1'b1 : fbb;
        ready_next     = sleep ? 1'b0 : clamp ? (edges == 2'd1) : !ready ? (remaining == 2'd1) : ready;
        remaining_next = sleep ? 2'd0 : clamp ? edges - 2'd1 : !ready ? remaining - 2'd1 : remaining;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clamp     <= 1'b1;
            fbb       <= 1'b0;
            ready     <= 1'b0;
            remaining <= 2'd0;
        end else begin
            clamp     <= clamp_next;
            fbb       <= fbb_next;
            ready     <= ready_next;
            remaining <= remaining_next;
        end
    end

endmodule

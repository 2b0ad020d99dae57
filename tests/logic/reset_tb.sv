`timescale 1ns/1ps

module reset_tb;

    logic       clk = 0;
    logic       cen = 1;
    logic       wen = 1;
    logic [5:0] address = 0;
    logic [3:0] data = 0;
    logic       mode = 0;
    logic       sleep = 0;
    logic [1:0] wake = 2;
    logic       rst_n = 1;
    wire  [3:0] q;
    wire        ready;
    wire        clamp, fbb, sequencer_ready;

    // a second macro whose SLEEP is never driven
    wire        sleep_undriven;
    wire  [3:0] floating_q;
    wire        floating_ready;

    int unknown = 0;

    wake_seq sequencer (
        .clk   (clk),
        .sleep (sleep),
        .wake  (wake),
        .rst_n (rst_n),
        .clamp (clamp),
        .fbb   (fbb),
        .ready (sequencer_ready)
    );

    akimbo_ram_model dut (
        clk, cen, wen,
        address[5], address[4], address[3], address[2], address[1], address[0],
        data[3], data[2], data[1], data[0],
        q[3], q[2], q[1], q[0],
        mode, sleep, wake[1], wake[0], rst_n, ready
    );

    akimbo_ram_model floating (
        clk, cen, wen,
        address[5], address[4], address[3], address[2], address[1], address[0],
        data[3], data[2], data[1], data[0],
        floating_q[3], floating_q[2], floating_q[1], floating_q[0],
        mode, sleep_undriven, wake[1], wake[0], rst_n, floating_ready
    );

    always #5 clk = ~clk;

    // every output against its designed value, where x is designed for some; any other value
    // counts, an unknown where a level is designed above all
    task automatic expect_value(input logic value, input logic designed, input string name, input string moment);
        if (value === designed)
            $display("PASS %s %b %s", name, value, moment);
        else begin
            $display("FAIL %s %b %s, designed %b", name, value, moment, designed);
            unknown++;
        end
    endtask

    task automatic expect_q(input logic [3:0] value, input logic [3:0] designed, input string name, input string moment);
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            expect_value(value[bit_index], designed[bit_index], $sformatf("%s Q%0d", name, bit_index), moment);
    endtask

    task automatic expect_driven(input logic designed_clamp, input logic designed_fbb, input logic designed_ready,
                                 input logic designed_pin_ready, input logic [3:0] designed_q, input string moment);
        expect_value(clamp, designed_clamp, "sequencer CLAMP", moment);
        expect_value(fbb, designed_fbb, "sequencer FBB", moment);
        expect_value(sequencer_ready, designed_ready, "sequencer READY", moment);
        expect_value(dut.clamp, designed_clamp, "model CLAMP", moment);
        expect_value(dut.fbb, designed_fbb, "model FBB", moment);
        expect_value(ready, designed_pin_ready, "model READY", moment);
        expect_q(q, designed_q, "model", moment);
    endtask

    task automatic expect_floating(input logic designed_clamp, input logic designed_fbb, input logic designed_ready,
                                   input string moment);
        expect_value(floating.clamp, designed_clamp, "SLEEP undriven: model CLAMP", moment);
        expect_value(floating.fbb, designed_fbb, "SLEEP undriven: model FBB", moment);
        expect_value(floating.sequencer_ready, designed_ready, "SLEEP undriven: model sequencer READY", moment);
        expect_value(floating_ready, 1'bx, "SLEEP undriven: model READY", moment);
        expect_q(floating_q, 4'bxxxx, "SLEEP undriven: model", moment);
    endtask

    // RST_N falls after time zero, because a reset held from time zero gives the logic no edge.
    // The output latch has no reset, so Q is unknown by design until the first read. With SLEEP
    // unknown the reset still sets the sequencer, but the model's READY and Q stay unknown.
    initial begin
        #0.3 rst_n = 0;
        #(dut.READY_DELAY_NS + 0.2);
        expect_driven(1, 0, 0, 0, 4'bxxxx, "right after reset");
        expect_floating(1, 0, 0, "right after reset");
        #1 rst_n = 1;

        @(negedge clk);
        #1;
        expect_driven(0, 1, 0, 0, 4'bxxxx, "after the first falling edge");
        // asleep or waking with WAKE = 2, READY is 0 either way
        expect_floating(1'bx, 1'bx, 0, "after the first falling edge");

        repeat (2) @(negedge clk);
        cen = 0;
        wen = 0;
        data = 4'b0101;
        @(negedge clk);
        wen = 1;
        @(negedge clk);
        cen = 1;
        expect_driven(0, 1, 1, 1, 4'b0101, "after the first write and read");
        expect_floating(1'bx, 1'bx, 1'bx, "after the first write and read");

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule

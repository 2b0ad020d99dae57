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

    always #5 clk = ~clk;

    task automatic count(input logic value, input string name, input string moment);
        if ($isunknown(value)) begin
            $display("FAIL %s unknown %s", name, moment);
            unknown++;
        end else begin
            $display("PASS %s known %s", name, moment);
        end
    endtask

    task automatic count_all(input string moment);
        count(clamp, "sequencer CLAMP", moment);
        count(fbb, "sequencer FBB", moment);
        count(sequencer_ready, "sequencer READY", moment);
        count(dut.clamp, "model CLAMP", moment);
        count(dut.fbb, "model FBB", moment);
        count(ready, "model READY", moment);
    endtask

    // RST_N falls after time zero, because a reset held from time zero gives the logic no edge.
    // Q is left out until the first read, because the output latch has no reset.
    initial begin
        #0.3 rst_n = 0;
        #0.4;
        count_all("right after reset");
        #0.3 rst_n = 1;

        @(negedge clk);
        #1;
        count_all("after the first falling edge");

        repeat (2) @(negedge clk);
        cen = 0;
        wen = 0;
        data = 4'b0101;
        @(negedge clk);
        wen = 1;
        @(negedge clk);
        cen = 1;
        count(q[3], "model Q3", "after the first read");
        count(q[2], "model Q2", "after the first read");
        count(q[1], "model Q1", "after the first read");
        count(q[0], "model Q0", "after the first read");

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule

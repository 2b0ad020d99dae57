`timescale 1ns/1ps

module model_bench #(
    parameter logic [63:0] CORNER             = "ss_cold",
    parameter real CLK_TO_WORDLINE_FULL_NS    = 0.6,
    parameter real WORDLINE_TO_SAE_FULL_NS    = 0.8,
    parameter real SAE_TO_Q_FULL_NS           = 0.55,
    parameter real CLK_TO_WORDLINE_ECONOMY_NS = 0.6,
    parameter real WORDLINE_TO_SAE_ECONOMY_NS = 2.5,
    parameter real SAE_TO_Q_ECONOMY_NS        = 0.55,
    parameter real READY_DELAY_NS             = 0.3,
    parameter real SETUP_NS                   = 0.5
);

    logic clk = 0, cen = 1, wen = 1, mode = 0, sleep = 1, rst_n = 1;
    logic [1:0] wake = 2'd2;
    logic [5:0] address = 0;
    logic [3:0] data = 0;
    logic [3:0] q;
    logic ready;

    // SHIPPED runs the model with its own parameter set for CORNER, not the bench's delays
`ifdef SHIPPED
    akimbo_ram_model #(
        .CORNER                     (CORNER)
    ) macro (
`else
    akimbo_ram_model #(
        .CLK_TO_WORDLINE_FULL_NS    (CLK_TO_WORDLINE_FULL_NS),
        .WORDLINE_TO_SAE_FULL_NS    (WORDLINE_TO_SAE_FULL_NS),
        .SAE_TO_Q_FULL_NS           (SAE_TO_Q_FULL_NS),
        .CLK_TO_WORDLINE_ECONOMY_NS (CLK_TO_WORDLINE_ECONOMY_NS),
        .WORDLINE_TO_SAE_ECONOMY_NS (WORDLINE_TO_SAE_ECONOMY_NS),
        .SAE_TO_Q_ECONOMY_NS        (SAE_TO_Q_ECONOMY_NS),
        .READY_DELAY_NS             (READY_DELAY_NS),
        .SETUP_NS                   (SETUP_NS)
    ) macro (
`endif
        .clk(clk), .cen(cen), .wen(wen),
        .a5(address[5]), .a4(address[4]), .a3(address[3]), .a2(address[2]), .a1(address[1]), .a0(address[0]),
        .d3(data[3]), .d2(data[2]), .d1(data[1]), .d0(data[0]),
        .q3(q[3]), .q2(q[2]), .q1(q[1]), .q0(q[0]),
        .mode(mode), .sleep(sleep), .wake1(wake[1]), .wake0(wake[0]), .rst_n(rst_n), .ready(ready)
    );

    real period = 10.0;
    int failures = 0;
    realtime slowest;

    // inputs change on the falling edge, half a cycle ahead of the rising edge that takes them
    task automatic cycle(input logic enable, input logic write, input logic [5:0] word, input logic [3:0] value);
        cen = !enable;
        wen = !write;
        address = word;
        data = value;
        #(period / 2) clk = 1;
        #(period / 2) clk = 0;
    endtask

    // a read whose Q must change from the word before: CLK edge to Q, against one period
    task automatic read(input logic [5:0] word, input logic [3:0] expected);
        realtime started, moved;
        cen = 0;
        wen = 1;
        address = word;
        #(period / 2) clk = 1;
        started = $realtime;
        moved = -1.0;
        fork
            begin
                @(q) moved = $realtime;
            end
            #(period * 0.95);
        join_any
        disable fork;
        if (moved < 0 || q !== expected) begin
            failures++;
            $display("read of word %0d at %0.3f ns: q = %b, expected %b", word, started, q, expected);
        end else if (moved - started > slowest) begin
            slowest = moved - started;
        end
        #(period / 2 - ($realtime - started)) clk = 0;
    endtask

    // sleep changes a quarter cycle after a falling edge, clear of the sequencer's sampling edge
    task automatic wake_up(input int edges);
        #(period / 4) sleep = 0;
        for (int count = 0; count < edges + 1 && ready !== 1'b1; count++)
            cycle(0, 0, 0, 0);
        if (ready !== 1'b1) begin
            failures++;
            $display("ready still low at %0.3f ns", $realtime);
        end
    endtask

    initial begin
        #0.3 rst_n = 0;
        #0.7 rst_n = 1;
        #0.5;

        // full rate: two words written, then three reads that invert Q
        wake_up(2);
        cycle(1, 1, 6'd0, 4'b0101);
        cycle(1, 1, 6'd5, 4'b1010);
        slowest = 0;
        read(6'd0, 4'b0101);
        read(6'd5, 4'b1010);
        read(6'd0, 4'b0101);
        $display("access_full_ns = %0.4f", slowest);

        // sleep, economy mode and supply, wake; the words are retained
        #(period / 4) sleep = 1;
        cycle(0, 0, 0, 0);
        cycle(0, 0, 0, 0);
        mode = 1;
        wake = 2'd1;
        period = 40.0;
        wake_up(1);
        slowest = 0;
        read(6'd5, 4'b1010);
        read(6'd0, 4'b0101);
        read(6'd5, 4'b1010);
        $display("access_economy_ns = %0.4f", slowest);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

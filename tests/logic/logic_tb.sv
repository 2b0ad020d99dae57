`timescale 1ns/1ps

module logic_tb;

    localparam real FULL_NS    = 0.6 + 0.8 + 0.55;
    localparam real ECONOMY_NS = 0.6 + 2.5 + 0.55;
    localparam real READY_NS   = 0.3;
    localparam real SETUP_NS   = 0.5;
    localparam real EXACT_NS   = 0.001;

    logic       clk = 0;
    logic       cen = 1;
    logic       wen = 1;
    logic [5:0] address = 0;
    logic [3:0] data = 0;
    logic       mode = 0;
    logic       sleep = 1;
    logic [1:0] wake = 2;
    logic       rst_n = 1;
    wire  [3:0] q;
    wire        ready;

    real period_ns = 10.0;
    int  failures = 0;

    akimbo_ram_model #(
        .CLK_TO_WORDLINE_FULL_NS    (0.6),
        .WORDLINE_TO_SAE_FULL_NS    (0.8),
        .SAE_TO_Q_FULL_NS           (0.55),
        .CLK_TO_WORDLINE_ECONOMY_NS (0.6),
        .WORDLINE_TO_SAE_ECONOMY_NS (2.5),
        .SAE_TO_Q_ECONOMY_NS        (0.55),
        .READY_DELAY_NS             (READY_NS),
        .SETUP_NS                   (SETUP_NS)
    ) dut (
        clk, cen, wen,
        address[5], address[4], address[3], address[2], address[1], address[0],
        data[3], data[2], data[1], data[0],
        q[3], q[2], q[1], q[0],
        mode, sleep, wake[1], wake[0], rst_n, ready
    );

    wire clamp = dut.clamp;
    wire fbb = dut.fbb;
    wire sequencer_ready = dut.sequencer_ready;

    always begin
        #(period_ns / 2) clk = 1;
        #(period_ns / 2) clk = 0;
    end

    // last change of each watched signal
    realtime clamp_changed, fbb_changed, sequencer_ready_changed, ready_changed, q_changed;
    int ready_rises = 0;

    always @(clamp) clamp_changed = $realtime;
    always @(fbb) fbb_changed = $realtime;
    always @(sequencer_ready) sequencer_ready_changed = $realtime;
    always @(ready) ready_changed = $realtime;
    always @(posedge sequencer_ready) ready_rises++;
    always @(q) q_changed = $realtime;

    function automatic bit near(input realtime value, input realtime target);
        return value > target - EXACT_NS && value < target + EXACT_NS;
    endfunction

    // word ^ 63 holds the inverse, so a read of one after the other moves every bit of Q
    function automatic logic [3:0] pattern(input logic [5:0] word);
        return word[3:0] ^ {word[5:4], word[5:4]} ^ word[5:2];
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            $display("PASS %s", what);
        end else begin
            $display("FAIL %s (at %0.3f ns, clamp %b fbb %b ready %b/%b q %b)",
                     what, $realtime, clamp, fbb, sequencer_ready, ready, q);
            failures++;
        end
    endtask

    function automatic bit asleep();
        return clamp === 1'b1 && fbb === 1'b0 && sequencer_ready === 1'b0;
    endfunction

    function automatic bit awake();
        return clamp === 1'b0 && fbb === 1'b1 && sequencer_ready === 1'b1;
    endfunction

    // one access: inputs change at the falling edge, or at once while CLK is low, and CEN
    // returns high at the next falling edge
    task automatic access(input logic write, input logic [5:0] word, input logic [3:0] value,
                          input bit at_once, output realtime clock_edge);
        if (!at_once)
            @(negedge clk);
        cen = 0;
        wen = !write;
        address = word;
        data = value;
        @(posedge clk);
        clock_edge = $realtime;
        @(negedge clk);
        cen = 1;
        wen = 1;
    endtask

    task automatic write_word(input logic [5:0] word, input logic [3:0] value);
        realtime clock_edge;
        access(1, word, value, 0, clock_edge);
    endtask

    task automatic read_word(input logic [5:0] word, output logic [3:0] value, output realtime clock_edge);
        access(0, word, 0, 0, clock_edge);
        value = q;
    endtask

    task automatic read_at_once(input logic [5:0] word, output logic [3:0] value, output realtime clock_edge);
        access(0, word, 0, 1, clock_edge);
        value = q;
    endtask

    // SLEEP falls 0.5 ns after a falling edge, the release with the longest wait for F0
    task automatic wake_up(input logic [1:0] count, output realtime sleep_released, output realtime last_edge);
        int edges;
        realtime fall;
        edges = (count == 0) ? 1 : count;
        wake = count;
        @(negedge clk);
        #(SETUP_NS) sleep = 0;
        sleep_released = $realtime;
        #0.01;
        check(asleep(), $sformatf("wake %0d: still asleep between the release and F0", count));
        for (int k = 0; k < edges; k++) begin
            @(negedge clk);
            fall = $realtime;
            #0.01;
            if (k == 0)
                check(clamp === 1'b0 && fbb === 1'b1 && near(clamp_changed, fall) && near(fbb_changed, fall),
                      $sformatf("wake %0d: F0 releases CLAMP and raises FBB", count));
            if (k < edges - 1)
                check(sequencer_ready === 1'b0, $sformatf("wake %0d: READY low after F%0d", count, k));
        end
        last_edge = fall;
        check(sequencer_ready === 1'b1 && near(sequencer_ready_changed, fall),
              $sformatf("wake %0d: READY rises at F%0d", count, edges - 1));
        #(READY_NS);
        check(ready === 1'b1 && near(ready_changed, fall + READY_NS),
              $sformatf("wake %0d: READY at the pin %0.1f ns after the edge", count, READY_NS));
    endtask

    // SLEEP rises in the middle of a cycle, away from the falling edge
    task automatic go_to_sleep(input string label);
        realtime fall;
        @(posedge clk);
        #1 sleep = 1;
        check(awake(), $sformatf("%s: awake until the edge that samples SLEEP", label));
        @(negedge clk);
        fall = $realtime;
        #0.01;
        check(asleep() && near(clamp_changed, fall) && near(fbb_changed, fall) && near(sequencer_ready_changed, fall),
              $sformatf("%s: READY, FBB and CLAMP change together at the sampling edge", label));
        #(READY_NS);
        check(ready === 1'b0 && near(ready_changed, fall + READY_NS),
              $sformatf("%s: READY at the pin falls %0.1f ns after the edge", label, READY_NS));
    endtask

    logic [3:0] value, previous;
    realtime clock_edge, sleep_released, last_edge, access_ns;
    int wrong;

    initial begin
        // reset
        #0.3 rst_n = 0;
        #0.01;
        check(asleep(), "reset: CLAMP high, FBB low, READY low");
        check(q === 4'bxxxx, "reset: Q unknown before READY first rises");
        sleep = 0;
        repeat (3) @(negedge clk);
        #0.01;
        check(asleep() && ready === 1'b0, "reset: held low, falling edges with SLEEP low leave the macro asleep");
        @(posedge clk);
        #1 sleep = 1;
        rst_n = 1;
        repeat (2) @(negedge clk);
        #0.01;
        check(asleep() && ready === 1'b0, "reset: released with SLEEP high, the macro stays asleep");

        // first wake at full rate, every word written and read back
        wake_up(2, sleep_released, last_edge);
        check(q === 4'bxxxx, "first wake: Q unknown before the first read");
        for (int word = 0; word < 64; word++)
            write_word(word, pattern(word));
        check(q === 4'bxxxx, "writes leave Q unchanged");
        wrong = 0;
        for (int step = 0; step < 64; step++) begin
            int word;
            word = (step * 37 + 11) % 64;
            read_word(word, value, clock_edge);
            if (value !== pattern(word)) begin
                $display("  word %0d read %b, written %b", word, value, pattern(word));
                wrong++;
            end
        end
        check(wrong == 0, "64 words written and read back in a scrambled order");

        // access time at full rate
        read_word(6'd0, previous, clock_edge);
        read_word(6'd63, value, clock_edge);
        access_ns = q_changed - clock_edge;
        check(value === pattern(63) && near(access_ns, FULL_NS),
              $sformatf("full rate: Q follows the edge by %0.3f ns, model %0.3f ns", access_ns, FULL_NS));

        // sleep entry: the read half a cycle before completes, the next edge is blocked
        read_word(6'd0, value, clock_edge);
        cen = 0;
        wen = 1;
        address = 6'd63;
        fork
            go_to_sleep("sleep entry");
            begin
                @(posedge clk);
                clock_edge = $realtime;
            end
        join
        check(q === pattern(63) && near(q_changed - clock_edge, FULL_NS), "sleep entry: read at the last edge before sleep completes");
        address = 6'd0;
        @(posedge clk);
        #(FULL_NS + 0.1);
        check(q === pattern(63), "sleep entry: read at the edge after sleep is ignored");
        @(negedge clk);
        cen = 1;

        // accesses while asleep
        write_word(6'd5, ~pattern(5));
        read_word(6'd6, value, clock_edge);
        check(value === pattern(63), "asleep: read ignored, Q kept");

        // wake counts, retention and wake time
        for (int count = 0; count < 4; count++) begin
            wake_up(count, sleep_released, last_edge);
            if (count == 2)
                read_at_once(6'd5, value, clock_edge);
            else
                read_word(6'd5, value, clock_edge);
            check(value === pattern(5), $sformatf("wake %0d: write while asleep ignored, data kept", count));
            if (count == 2) begin
                access_ns = q_changed - sleep_released;
                check(near(clock_edge, last_edge + period_ns / 2) && access_ns <= 25.0 + FULL_NS + EXACT_NS,
                      $sformatf("wake 2: first read at the edge after READY, %0.3f ns from the release", access_ns));
            end
            read_word(6'd5 ^ 6'd63, value, clock_edge);
            go_to_sleep($sformatf("sleep after wake %0d", count));
        end

        // sleep raised during the count ends the wake at once
        for (int late = 0; late < 2; late++) begin
            int rises;
            wake = 3;
            @(negedge clk);
            #(SETUP_NS) sleep = 0;
            repeat (late + 1) @(negedge clk);
            #1 sleep = 1;
            rises = ready_rises;
            @(negedge clk);
            #0.01;
            check(asleep(), $sformatf("sleep after F%0d of wake 3: back asleep at the next edge", late));
            repeat (4) @(negedge clk);
            #(READY_NS + 0.1);
            check(asleep() && ready === 1'b0 && ready_rises == rises,
                  $sformatf("sleep after F%0d of wake 3: READY never rises", late));
        end

        // accesses while READY is low during the count
        wake = 3;
        @(negedge clk);
        #(SETUP_NS) sleep = 0;
        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd5;
        data = ~pattern(5);
        @(posedge clk);
        @(negedge clk);
        wen = 1;
        address = 6'd7;
        @(posedge clk);
        @(negedge clk);
        #0.01;
        cen = 1;
        check(sequencer_ready === 1'b1 && q === pattern(5 ^ 63), "wake 3: accesses during the count ignored, Q kept");
        #(READY_NS);
        read_word(6'd5, value, clock_edge);
        check(value === pattern(5), "wake 3: write during the count ignored, data kept");

        // accesses with CEN high
        @(negedge clk);
        wen = 0;
        address = 6'd5;
        data = ~pattern(5);
        @(posedge clk);
        @(negedge clk);
        wen = 1;
        address = 6'd9;
        @(posedge clk);
        #(FULL_NS + 0.1);
        check(q === pattern(5), "CEN high: read ignored, Q kept");
        read_word(6'd5, value, clock_edge);
        check(value === pattern(5), "CEN high: write ignored, data kept");

        // economy, MODE changed in sleep
        go_to_sleep("sleep before economy");
        mode = 1;
        repeat (2) @(negedge clk);
        period_ns = 40.0;
        wake_up(1, sleep_released, last_edge);
        read_word(6'd10, value, clock_edge);
        read_word(6'd10 ^ 6'd63, value, clock_edge);
        access_ns = q_changed - clock_edge;
        check(value === pattern(10 ^ 63) && near(access_ns, ECONOMY_NS),
              $sformatf("economy: Q follows the edge by %0.3f ns, model %0.3f ns", access_ns, ECONOMY_NS));
        write_word(6'd12, 4'b1001);
        read_word(6'd12, value, clock_edge);
        check(value === 4'b1001, "economy: write then read");
        go_to_sleep("sleep after economy");
        mode = 0;
        repeat (2) @(negedge clk);
        period_ns = 10.0;
        wake_up(2, sleep_released, last_edge);
        read_word(6'd20, value, clock_edge);
        read_word(6'd20 ^ 6'd63, value, clock_edge);
        access_ns = q_changed - clock_edge;
        check(value === pattern(20 ^ 63) && near(access_ns, FULL_NS),
              $sformatf("full rate again: Q follows the edge by %0.3f ns, model %0.3f ns", access_ns, FULL_NS));

        // setup: address exactly SETUP_NS before the edge is in time
        @(negedge clk);
        cen = 0;
        wen = 1;
        address = 6'd30;
        #(period_ns / 2 - SETUP_NS) address = 6'd31;
        @(posedge clk);
        #(FULL_NS + 0.1);
        check(q === pattern(31), "setup: address settled exactly 0.5 ns before the edge reads");

        // setup violations
        @(negedge clk);
        cen = 0;
        wen = 1;
        address = 6'd32;
        #(period_ns / 2 - 0.3) address = 6'd33;
        @(posedge clk);
        #0.01;
        check(q === 4'bxxxx, "setup: address 0.3 ns late, Q unknown from the edge");
        #(FULL_NS);
        check(q === 4'bxxxx, "setup: address 0.3 ns late, the read returns x");
        read_word(6'd34, value, clock_edge);
        check(value === pattern(34), "setup: the next read in time is known");

        @(negedge clk);
        cen = 1;
        wen = 1;
        address = 6'd35;
        #(period_ns / 2 - 0.3) cen = 0;
        @(posedge clk);
        #(FULL_NS + 0.1);
        check(q === 4'bxxxx, "setup: CEN 0.3 ns late, the read returns x");
        @(negedge clk);
        cen = 1;

        read_word(6'd37, value, clock_edge);
        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd36;
        data = pattern(36);
        #(period_ns / 2 - 0.3) data = ~pattern(36);
        @(posedge clk);
        @(negedge clk);
        cen = 1;
        wen = 1;
        check(q === pattern(37), "setup: data 0.3 ns late, a write leaves Q alone");
        read_word(6'd36, value, clock_edge);
        check(value === 4'bxxxx, "setup: data 0.3 ns late, the word written is x");

        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd38;
        data = 4'b0110;
        #(period_ns / 2 - 0.3) address = 6'd39;
        @(posedge clk);
        @(negedge clk);
        cen = 1;
        wen = 1;
        read_word(6'd38, value, clock_edge);
        check(value === 4'bxxxx, "setup: address 0.3 ns late in a write, the old word is x");
        read_word(6'd39, value, clock_edge);
        check(value === 4'bxxxx, "setup: address 0.3 ns late in a write, the new word is x");
        read_word(6'd40, value, clock_edge);
        check(value === pattern(40), "setup: a word outside a late write is kept");

        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd41;
        data = ~pattern(41);
        #(period_ns / 2 - 0.3) wen = 1;
        @(posedge clk);
        #(FULL_NS + 0.1);
        check(q === 4'bxxxx, "setup: WEN 0.3 ns late, Q is x");
        @(negedge clk);
        cen = 1;
        read_word(6'd41, value, clock_edge);
        check(value === 4'bxxxx, "setup: WEN 0.3 ns late, the word is x");

        // hold: inputs must stay until the falling edge
        read_word(6'd44, value, clock_edge);
        @(negedge clk);
        cen = 0;
        wen = 1;
        address = 6'd45;
        @(posedge clk);
        #1 address = 6'd46;
        #(FULL_NS);
        check(q === 4'bxxxx, "hold: address changed while CLK is high, the read returns x");
        @(negedge clk);
        cen = 1;

        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd47;
        data = ~pattern(47);
        @(posedge clk);
        #1 data = pattern(47);
        @(negedge clk);
        cen = 1;
        wen = 1;
        read_word(6'd47, value, clock_edge);
        check(value === 4'bxxxx, "hold: data changed while CLK is high, the word written is x");

        // reset during an access: CLAMP cuts the wordline pulse short
        @(negedge clk);
        cen = 0;
        wen = 0;
        address = 6'd48;
        data = ~pattern(48);
        @(posedge clk);
        #1 rst_n = 0;
        sleep = 1;
        @(negedge clk);
        cen = 1;
        wen = 1;
        #1 rst_n = 1;
        wake_up(2, sleep_released, last_edge);
        read_word(6'd48, value, clock_edge);
        check(value === 4'bxxxx, "reset during a write: the word is x");

        read_word(6'd49, value, clock_edge);
        @(negedge clk);
        cen = 0;
        wen = 1;
        address = 6'd50;
        @(posedge clk);
        #1 rst_n = 0;
        sleep = 1;
        #(FULL_NS);
        check(q === 4'bxxxx, "reset during a read: Q stays x after the access time");
        @(negedge clk);
        cen = 1;
        #1 rst_n = 1;
        wake_up(2, sleep_released, last_edge);

        // reset while awake, off the clock edges
        write_word(6'd42, 4'b1100);
        read_word(6'd43, value, clock_edge);
        @(posedge clk);
        #2 rst_n = 0;
        sleep = 1;
        #0.01;
        check(asleep(), "reset while awake: asleep at once, off the clock edges");
        check(q === 4'bxxxx, "reset while awake: Q unknown");
        #(READY_NS);
        check(ready === 1'b0, "reset while awake: READY at the pin falls");
        @(negedge clk);
        #1 rst_n = 1;
        wake_up(2, sleep_released, last_edge);
        read_word(6'd42, value, clock_edge);
        check(value === 4'b1100, "reset while awake: data kept through reset and wake");

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #100000;
        $display("FAIL watchdog: the bench did not finish within 100 us");
        $finish(0);
    end

endmodule

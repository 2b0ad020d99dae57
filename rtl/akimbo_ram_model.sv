`timescale 1ns/1ps

module akimbo_ram_model #(
    // the corner is a packed string, because Icarus cannot evaluate a string parameter in a
    // constant function; the default is the slowest corner
    parameter logic [63:0] CORNER             = "ss_cold",
    parameter real CLK_TO_WORDLINE_FULL_NS    = akimbo_ram_corners::clk_to_wordline_full_ns(CORNER),
    parameter real WORDLINE_TO_SAE_FULL_NS    = akimbo_ram_corners::wordline_to_sae_full_ns(CORNER),
    parameter real SAE_TO_Q_FULL_NS           = akimbo_ram_corners::sae_to_q_full_ns(CORNER),
    parameter real CLK_TO_WORDLINE_ECONOMY_NS = akimbo_ram_corners::clk_to_wordline_economy_ns(CORNER),
    parameter real WORDLINE_TO_SAE_ECONOMY_NS = akimbo_ram_corners::wordline_to_sae_economy_ns(CORNER),
    parameter real SAE_TO_Q_ECONOMY_NS        = akimbo_ram_corners::sae_to_q_economy_ns(CORNER),
    parameter real READY_DELAY_NS             = akimbo_ram_corners::ready_delay_ns(CORNER),
    parameter real SETUP_NS                   = 0.5
) (
    input  logic clk,
    input  logic cen,
    input  logic wen,
    input  logic a5, a4, a3, a2, a1, a0,
    input  logic d3, d2, d1, d0,
    output logic q3, q2, q1, q0,
    input  logic mode,
    input  logic sleep,
    input  logic wake1, wake0,
    input  logic rst_n,
    output logic ready
);

    localparam real ACCESS_FULL_NS    = CLK_TO_WORDLINE_FULL_NS + WORDLINE_TO_SAE_FULL_NS + SAE_TO_Q_FULL_NS;
    localparam real ACCESS_ECONOMY_NS = CLK_TO_WORDLINE_ECONOMY_NS + WORDLINE_TO_SAE_ECONOMY_NS + SAE_TO_Q_ECONOMY_NS;

    // a corner without a parameter set gives zero delays
    initial begin
        if (!(CLK_TO_WORDLINE_FULL_NS > 0 && WORDLINE_TO_SAE_FULL_NS > 0 && SAE_TO_Q_FULL_NS > 0 &&
              CLK_TO_WORDLINE_ECONOMY_NS > 0 && WORDLINE_TO_SAE_ECONOMY_NS > 0 && SAE_TO_Q_ECONOMY_NS > 0 &&
              READY_DELAY_NS > 0))
            $fatal(1, "akimbo_ram_model: no parameter set for corner %0s", CORNER);
    end

    logic [5:0] address;
    logic [3:0] data;
    logic [3:0] q;
    logic [3:0] memory [0:63];
    logic       sleep_unknown;

    assign address = {a5, a4, a3, a2, a1, a0};
    assign data    = {d3, d2, d1, d0};
    assign sleep_unknown = $isunknown(sleep);
    assign {q3, q2, q1, q0} = sleep_unknown ? 4'bx : q;

    // wake sequencer and ready at the pin
    logic clamp, fbb, sequencer_ready, ready_delayed;

    wake_seq sequencer (
        .clk   (clk),
        .sleep (sleep),
        .wake  ({wake1, wake0}),
        .rst_n (rst_n),
        .clamp (clamp),
        .fbb   (fbb),
        .ready (sequencer_ready)
    );

    always @(sequencer_ready) ready_delayed <= #(READY_DELAY_NS) sequencer_ready;

    // while SLEEP is unknown the macro may be asleep or awake, so READY and Q are unknown, and Q
    // stays unknown until the next read
    assign ready = sleep_unknown ? 1'bx : ready_delayed;

    always @(posedge sleep_unknown) q <= 'x;

    // last change of each access input
    realtime cen_changed, wen_changed, address_changed, data_changed;
    logic [5:0] address_shadow, address_before;

    initial begin
        cen_changed     = -1.0e9;
        wen_changed     = -1.0e9;
        address_changed = -1.0e9;
        data_changed    = -1.0e9;
        address_shadow  = 'x;
        address_before  = 'x;
        q               = 'x;
    end

    always @(cen) cen_changed = $realtime;
    always @(wen) wen_changed = $realtime;
    always @(data) data_changed = $realtime;
    // a write with a late address spoils the word addressed before the setup window too
    always @(address) begin
        if ($realtime - address_changed >= SETUP_NS)
            address_before = address_shadow;
        address_changed = $realtime;
        address_shadow  = address;
    end

    // an access holds from its rising edge to the falling edge, and ends at its access time
    logic       open, open_read, open_write;
    logic [5:0] open_address;
    realtime    open_end;

    initial begin
        open     = 0;
        open_end = -1.0e9;
    end

    // any read gives x and any write spoils its words, from the later of now and the access end
    task automatic spoil(input logic read, input logic write, input logic [5:0] word,
                         input logic [5:0] other, input realtime finish);
        realtime wait_ns;
        wait_ns = (finish > $realtime) ? finish - $realtime : 0.0;
        if (read)
            q <= #(wait_ns) 'x;
        if (write) begin
            if (^word === 1'bx || ^other === 1'bx) begin
                for (int index = 0; index < 64; index++)
                    memory[index] <= #(wait_ns) 'x;
            end else begin
                memory[word] <= #(wait_ns) 'x;
                memory[other] <= #(wait_ns) 'x;
            end
        end
    endtask

    // access
    realtime access_ns;
    logic cen_late, wen_late, address_late, data_late;

    always @(posedge clk) begin
        access_ns    = mode ? ACCESS_ECONOMY_NS : ACCESS_FULL_NS;
        cen_late     = ($realtime - cen_changed) < SETUP_NS;
        wen_late     = ($realtime - wen_changed) < SETUP_NS;
        address_late = ($realtime - address_changed) < SETUP_NS;
        data_late    = ($realtime - data_changed) < SETUP_NS;

        if (ready === 1'b1 && (cen === 1'b0 || cen_late || cen === 1'bx)) begin
            open         = 1;
            open_end     = $realtime + access_ns;
            open_address = address;
            open_read    = wen !== 1'b0 || wen_late;
            open_write   = wen !== 1'b1 || wen_late;
            if (!cen_late && !wen_late && !address_late && !data_late && cen === 1'b0 && wen !== 1'bx && ^address !== 1'bx) begin
                if (wen)
                    q <= #(access_ns) memory[address];
                else
                    memory[address] <= #(access_ns) data;
            end else begin
                if (open_read)
                    q <= 'x;
                spoil(open_read, open_write, address, address_late ? address_before : address, open_end);
            end
        end else if (ready === 1'bx && cen !== 1'b1) begin
            spoil(wen !== 1'b0, wen !== 1'b1, address, address, $realtime + access_ns);
        end
    end

    always @(negedge clk) open = 0;

    // A, D, WEN and CEN must hold until the falling edge
    always @(cen or wen or address or data) begin
        if (open && clk === 1'b1) begin
            open_read  = open_read || wen !== 1'b0;
            open_write = open_write || wen !== 1'b1;
            spoil(open_read, open_write, open_address, address, open_end);
        end
    end

    // the output latch is not reset, so Q stays unknown until the first read after reset, and
    // CLAMP cuts short an access in flight
    always @(negedge rst_n) begin
        q <= 'x;
        if ($realtime < open_end)
            spoil(1, open_write, open_address, open_address, open_end);
    end

endmodule

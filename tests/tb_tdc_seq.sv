// Sequencer read and clear testbench
`timescale 1ns / 1ps

module tb_tdc_seq #(
    parameter int BANKS = 1
);

    localparam int WIDTH = 4 * BANKS;
    localparam int CLEAR_CYCLES = 64;
    localparam int ARM_CYCLES = 32;
    localparam int RESET_DELAY = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic [WIDTH-1:0] latched = '0;
    logic clear_req = 1'b0;
    logic [WIDTH-1:0] clear_code = '0;
    logic clr;
    logic [WIDTH-1:0] code;
    logic event_flag;
    logic busy;

    int checks = 0;
    int failures = 0;
    int case_failures = 0;
    int clr_run = 0;

    tdc_seq #(
        .BANKS(BANKS),
        .CLEAR_CYCLES(CLEAR_CYCLES),
        .ARM_CYCLES(ARM_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .code_raw(latched),
        .clear_req(clear_req),
        .clear_code(clear_code),
        .clr(clr),
        .code(code),
        .event_flag(event_flag),
        .busy(busy)
    );

    always #10 clk = ~clk;

    // Model the channel latches
    // The latches drop a few cycles after clr rises, as the level shifter and
    // the reset device need time, so a burst during the clear is lost.
    always @(posedge clk) begin
        if (clr) begin
            clr_run <= clr_run + 1;
            if (clr_run >= RESET_DELAY) latched <= '0;
        end else begin
            clr_run <= 0;
        end
    end

    function automatic logic [WIDTH-1:0] fill(input logic [WIDTH-1:0] raw);
        for (int bank = 0; bank < BANKS; bank++)
            for (int i = 0; i < 4; i++) fill[4*bank+i] = |(raw[4*bank+:4] >> i);
    endfunction

    function automatic logic [WIDTH-1:0] in_bank(input int bank, input logic [3:0] bits);
        return WIDTH'(bits) << (4 * bank);
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            case_failures++;
            $display("  FAIL %s (t = %0t, code %b, event %b, clr %b, busy %b)",
                     what, $time, code, event_flag, clr, busy);
        end
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("case %s: start", name);
    endtask

    task automatic end_case(input string name);
        if (case_failures == 0) $display("case %s: pass", name);
        else $display("case %s: fail (%0d)", name, case_failures);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic burst(input logic [WIDTH-1:0] bits);
        latched = latched | bits;
    endtask

    // Request a clear and follow it to the end of busy
    task automatic request_clear(input logic [WIDTH-1:0] read_code, input int window,
                                 output int clr_cycles, output int busy_cycles,
                                 output int event_while_busy);
        clear_code = read_code;
        clear_req = 1'b1;
        @(negedge clk);
        clear_req = 1'b0;
        clr_cycles = 0;
        busy_cycles = 0;
        event_while_busy = 0;
        for (int i = 0; i < window; i++) begin
            if (clr === 1'b1) clr_cycles++;
            if (busy === 1'b1) busy_cycles++;
            if (busy === 1'b1 && event_flag !== 1'b0) event_while_busy++;
            @(negedge clk);
        end
    endtask

    initial begin
        int clr_cycles;
        int busy_cycles;
        int event_while_busy;
        logic [WIDTH-1:0] read_code;

        $timeformat(-9, 0, " ns", 0);

        // Check reset values with every input active
        begin_case("reset_values");
        rst_n = 1'b0;
        latched = '1;
        clear_req = 1'b1;
        clear_code = '0;
        #1;
        check((^{clr, code, event_flag, busy}) !== 1'bx, "outputs known before the first clock");
        check({clr, code, event_flag, busy} === '0, "outputs low before the first clock");
        cycles(5);
        check((^{clr, code, event_flag, busy}) !== 1'bx, "outputs known in reset");
        check(clr === 1'b0, "clr low in reset");
        check(code === '0, "code clear in reset");
        check(event_flag === 1'b0, "event low in reset");
        check(busy === 1'b0, "busy low in reset");
        latched = '0;
        clear_req = 1'b0;
        rst_n = 1'b1;
        cycles(5);
        check((^{clr, code, event_flag, busy}) !== 1'bx, "outputs known after reset");
        check({clr, code, event_flag, busy} === '0, "outputs low after reset");
        end_case("reset_values");

        // Step every raw code of every bank through the bubble fill
        begin_case("bubble_fill");
        for (int raw = 0; raw < 2 ** WIDTH; raw++) begin
            latched = raw[WIDTH-1:0];
            cycles(2);
            check(code === '0, $sformatf("%b not through before three clocks", raw[WIDTH-1:0]));
            cycles(1);
            check(code === fill(raw[WIDTH-1:0]), $sformatf("fill of %b", raw[WIDTH-1:0]));
            check(event_flag === (raw != 0), $sformatf("event for %b", raw[WIDTH-1:0]));
            latched = '0;
            cycles(4);
        end
        end_case("bubble_fill");

        // Read a code and clear it
        begin_case("read_clear");
        burst(4'b0011);
        cycles(4);
        read_code = code;
        check(read_code === 4'b0011, "read 0011");
        check(event_flag === 1'b1, "event high before clear");
        request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(clr_cycles == CLEAR_CYCLES, $sformatf("clr for %0d cycles", clr_cycles));
        check(busy_cycles == CLEAR_CYCLES + ARM_CYCLES, $sformatf("busy for %0d cycles", busy_cycles));
        check(event_while_busy == 0, "event masked while busy");
        check(code === 4'b0000 && event_flag === 1'b0, "code clear after busy");
        end_case("read_clear");

        // Refuse a clear after a larger burst
        begin_case("refuse_larger_burst");
        burst(4'b0001);
        cycles(4);
        read_code = code;
        check(read_code === 4'b0001, "read 0001");
        burst(4'b0110);
        cycles(4);
        request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(clr_cycles == 0, "no clr for a stale code");
        check(busy_cycles == 0, "no busy for a stale code");
        check(code === 4'b0111, "larger code kept");
        check(event_flag === 1'b1, "event still high for another read");
        read_code = code;
        request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(clr_cycles == CLEAR_CYCLES, "clear after the second read");
        check(code === 4'b0000 && event_flag === 1'b0, "code clear after the second read");
        end_case("refuse_larger_burst");

        // Refuse a clear of a code caught in the synchroniser
        begin_case("refuse_partial_code");
        @(posedge clk);
        #1 burst(4'b0001);
        @(posedge clk);
        #1 burst(4'b0010);
        while (event_flag !== 1'b1) @(negedge clk);
        read_code = code;
        check(read_code === 4'b0001, "read taken with one bit through");
        request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(clr_cycles == 0, "no clr for a partial code");
        check(code === 4'b0011, "full code kept");
        check(event_flag === 1'b1, "event still high for another read");
        read_code = code;
        request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(clr_cycles == CLEAR_CYCLES, "clear after the full read");
        check(code === 4'b0000 && event_flag === 1'b0, "code clear after the full read");
        end_case("refuse_partial_code");

        // Hold a burst during arming until busy falls
        begin_case("event_after_arming");
        burst(4'b1000);
        cycles(4);
        read_code = code;
        check(read_code === 4'b1111, "read 1111");
        clear_code = read_code;
        clear_req = 1'b1;
        @(negedge clk);
        clear_req = 1'b0;
        while (clr === 1'b1) @(negedge clk);
        cycles(2);
        check(busy === 1'b1, "busy after clr falls");
        burst(4'b0001);
        clear_code = 4'b0000;
        clear_req = 1'b1;
        cycles(6);
        clear_req = 1'b0;
        check(code === 4'b0001, "burst during arming reaches code");
        check(event_flag === 1'b0, "event masked during arming");
        check(clr === 1'b0, "request during arming ignored");
        while (busy === 1'b1) @(negedge clk);
        check(event_flag === 1'b1, "event high once busy falls");
        check(clr === 1'b0, "no clr after arming");
        request_clear(code, 120, clr_cycles, busy_cycles, event_while_busy);
        check(code === 4'b0000 && event_flag === 1'b0, "code clear at the end");
        end_case("event_after_arming");

        if (BANKS == 2) begin
            // Set bank 1 alone and clear it
            begin_case("bank_apart");
            burst(in_bank(1, 4'b0100));
            cycles(4);
            read_code = code;
            check(read_code === in_bank(1, 4'b0111), "bank 1 filled on its own");
            check(event_flag === 1'b1, "event high for bank 1 alone");
            request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
            check(clr_cycles == CLEAR_CYCLES, "clear of bank 1 alone");
            check(code === '0 && event_flag === 1'b0, "code clear after bank 1's clear");
            end_case("bank_apart");

            // Refuse a clear after a larger burst in bank 1 alone
            begin_case("refuse_other_bank");
            burst(in_bank(0, 4'b0011) | in_bank(1, 4'b0001));
            cycles(4);
            read_code = code;
            check(read_code === (in_bank(0, 4'b0011) | in_bank(1, 4'b0001)), "read of both banks");
            burst(in_bank(1, 4'b0100));
            cycles(4);
            request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
            check(clr_cycles == 0, "no clr when bank 1 grew after the read");
            check(code === (in_bank(0, 4'b0011) | in_bank(1, 4'b0111)), "larger bank 1 code kept");
            check(event_flag === 1'b1, "event still high for another read");
            read_code = code;
            request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
            check(clr_cycles == CLEAR_CYCLES, "clear after the second read");
            check(code === '0 && event_flag === 1'b0, "both banks clear after the second read");
            end_case("refuse_other_bank");

            // Refuse a clear_code that holds one bank's code only
            begin_case("refuse_one_bank_code");
            burst(in_bank(0, 4'b0001) | in_bank(1, 4'b1000));
            cycles(4);
            read_code = code;
            check(read_code === (in_bank(0, 4'b0001) | in_bank(1, 4'b1111)), "read of both banks");
            request_clear(read_code & in_bank(0, 4'b1111), 120, clr_cycles, busy_cycles,
                          event_while_busy);
            check(clr_cycles == 0, "no clr for bank 0's code alone");
            request_clear(read_code & in_bank(1, 4'b1111), 120, clr_cycles, busy_cycles,
                          event_while_busy);
            check(clr_cycles == 0, "no clr for bank 1's code alone");
            check(code === read_code && event_flag === 1'b1, "both codes kept");
            request_clear(read_code, 120, clr_cycles, busy_cycles, event_while_busy);
            check(clr_cycles == CLEAR_CYCLES, "clear of the whole code");
            check(code === '0 && event_flag === 1'b0, "both banks clear after one clr");
            end_case("refuse_one_bank_code");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("testbench done");
        $finish;
    end

    // Stop a hung run
    initial begin
        #200000;
        $display("timeout at %0t ns", $time);
        $fatal(1);
    end

endmodule

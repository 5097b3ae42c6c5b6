// Sequencer bench around the channel model
`timescale 1ns / 1ps

module logic_tb #(
    parameter int BANKS = 1
);

    localparam int WIDTH = 4 * BANKS;
    localparam int CLEAR_CYCLES = 64;
    localparam int ARM_CYCLES = 32;
    localparam real PERIOD = 20.0;
    localparam real VDD_ON = 3.3;
    localparam real VDDIO_ON = 1.8;
    localparam real PI = 3.14159265358979;
    localparam real BURST_HZ_GHZ = 0.25;
    localparam real BURST_DECAY = 20.0;
    localparam real BURST_STEP = 0.02;
    localparam int BURST_STEPS = 5000;
    localparam real RAMP_STEP = 5.0;
    localparam real TRIP_MARGIN = 0.05;
    localparam real LOST_AFTER_RST = 20.0;
    localparam real RST_FALL_GUARD = 5.0;
    localparam int BUSY_TIMEOUT = 200;
    localparam int RETRIES = 3;
    localparam int RANDOM_ROUNDS = 40;
    localparam real TIME_LIMIT = 5.0e6;

    typedef enum int {
        RAIL_VDD,
        RAIL_VSS,
        RAIL_VDDIO
    } rail_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic clear_req = 1'b0;
    logic [WIDTH-1:0] clear_code = '0;
    logic clr;
    logic [WIDTH-1:0] model_raw;
    logic [WIDTH-1:0] driven_raw = '0;
    logic driving = 1'b0;
    logic [WIDTH-1:0] code_raw;
    logic [WIDTH-1:0] code;
    logic event_flag;
    logic busy;
    real vdd = 0.0;
    real vddio = 0.0;
    real vss = 0.0;

    integer seed = 20517;
    real trip[4];
    real peak_first;
    real peak_second;
    int peak_step;

    int checks = 0;
    int failures = 0;
    int lost_bursts = 0;
    int unchecked_reads = 0;

    // Scoreboard state
    logic [WIDTH-1:0] expected_raw = '0;
    logic [WIDTH-1:0] stage_first = '0;
    logic [WIDTH-1:0] stage_second = '0;
    logic [WIDTH-1:0] expected_code = '0;
    logic [WIDTH-1:0] unsure = '0;
    int busy_edges = 0;
    realtime edge_last = 0.0;
    realtime edge_before = 0.0;
    realtime lost_from = 0.0;
    realtime rst_fall_at = -1.0e9;
    logic acceptance_due = 1'b0;
    logic accept_expected = 1'b0;

    // Bank 0 on VDD, bank 1 on VDDIO, one model copy each
    for (genvar bank = 0; bank < BANKS; bank++) begin : bank_model
        localparam int LOW = 4 * bank;
        esd_tdc_model model (
            .vdd(LOW == 0 ? vdd : vddio),
            .vss(vss),
            .clr(clr),
            .testn(1'b0),
            .testp(1'b0),
            .code_raw(model_raw[LOW+:4])
        );
    end

    // Drive the channel outputs from the bench in the fill case
    assign code_raw = driving ? driven_raw : model_raw;

    tdc_seq #(
        .BANKS(BANKS),
        .CLEAR_CYCLES(CLEAR_CYCLES),
        .ARM_CYCLES(ARM_CYCLES)
    ) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .code_raw(code_raw),
        .clear_req(clear_req),
        .clear_code(clear_code),
        .clr(clr),
        .code(code),
        .event_flag(event_flag),
        .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [WIDTH-1:0] fill(input logic [WIDTH-1:0] raw);
        for (int bank = 0; bank < BANKS; bank++)
            for (int k = 0; k < 4; k++) fill[4*bank+k] = |(raw[4*bank+:4] >> k);
    endfunction

    function automatic real uniform(input real low, input real high);
        bit [31:0] draw;
        draw = $random(seed);
        return low + (high - low) * (real'(draw) / 4294967296.0);
    endfunction

    // Name the banks that a burst on each rail reaches
    // VSS is common to both banks, so a burst on it sets the same channels in each.
    function automatic logic [WIDTH-1:0] rail_banks(input rail_t rail);
        case (rail)
            RAIL_VDD: return WIDTH'(4'b1111);
            RAIL_VDDIO: return WIDTH'(4'b1111) << 4;
            default: return '1;
        endcase
    endfunction

    function automatic logic [WIDTH-1:0] channels_set(input real amplitude, input rail_t rail);
        for (int bank = 0; bank < BANKS; bank++)
            for (int k = 0; k < 4; k++) channels_set[4*bank+k] = amplitude > trip[k];
        return channels_set & rail_banks(rail);
    endfunction

    function automatic logic [WIDTH-1:0] in_bank(input int bank, input logic [3:0] bits);
        return WIDTH'(bits) << (4 * bank);
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Predict the synchroniser, the fill and the clear
    // A request is judged from the predicted code two edges before it, and
    // every latch is taken as erased when the model's rst rises.
    // Both model copies read the same parameters, so bank 0's clear timing stands for both.
    task automatic open_clear();
        real rst_delay;
        rst_delay = (bank_model[0].model.clear_delay > bank_model[0].model.clear_min)
                    ? bank_model[0].model.clear_delay : bank_model[0].model.clear_min;
        lost_from = edge_before;
        rst_fall_at = $realtime + CLEAR_CYCLES * PERIOD + bank_model[0].model.release_delay;
        busy_edges = CLEAR_CYCLES + ARM_CYCLES;
        fork
            begin
                #(rst_delay);
                expected_raw = '0;
            end
        join_none
    endtask

    always @(posedge clk) begin
        acceptance_due = 1'b0;
        if (rst_n && clear_req === 1'b1 && busy_edges == 0) begin
            accept_expected = clear_code == fill(stage_second);
            acceptance_due = 1'b1;
            if (accept_expected) open_clear();
        end else if (busy_edges > 0) begin
            busy_edges--;
        end
        expected_code = fill(stage_second);
        stage_second = stage_first;
        stage_first = expected_raw;
        edge_before = edge_last;
        edge_last = $realtime;
    end

    always @(negedge clk) begin
        if (acceptance_due) begin
            check(clr === accept_expected,
                  $sformatf("clear of %b %0s, expected %0s", clear_code,
                            clr === 1'b1 ? "taken" : "refused",
                            accept_expected ? "taken" : "refused"));
            acceptance_due = 1'b0;
        end
    end

    // Record a burst at its first peak
    // A burst from two edges before an accepted request until 20 ns after rst
    // falls is lost by design. Bits that it may set after rst falls are
    // marked unsure, since the model is armed again there.
    task automatic note_burst(input logic [WIDTH-1:0] bits);
        if ($realtime >= lost_from && $realtime <= rst_fall_at + LOST_AFTER_RST) begin
            lost_bursts++;
            if ($realtime >= rst_fall_at - RST_FALL_GUARD) unsure |= bits & ~expected_raw;
        end else begin
            expected_raw |= bits;
        end
    endtask

    // Compare a firmware read with the prediction
    // A read with unsure bits is not counted as a check. It settles those bits
    // from the code read, and fails only where the code differs elsewhere.
    task automatic compare_read();
        logic expected_event;
        logic expected_busy;
        expected_busy = busy_edges != 0;
        expected_event = (expected_code != '0) && !expected_busy;
        if (unsure == '0) begin
            check({code, event_flag, busy} === {expected_code, expected_event, expected_busy},
                  $sformatf("read code %b event %b busy %b, expected %b %b %b",
                            code, event_flag, busy, expected_code, expected_event, expected_busy));
        end else if ($isunknown(code) || ((code ^ expected_code) & ~unsure) != '0) begin
            check(1'b0, $sformatf("read code %b, expected %b with %b unsure",
                                  code, expected_code, unsure));
            unsure = '0;
        end else begin
            unchecked_reads++;
            expected_raw |= code & unsure;
            stage_first |= code & unsure;
            stage_second |= code & unsure;
            expected_code |= code & unsure;
            unsure = '0;
        end
    endtask

    // Firmware actions
    task automatic read_code(output logic [WIDTH-1:0] value);
        @(negedge clk);
        value = code;
        compare_read();
    endtask

    task automatic request_clear(input logic [WIDTH-1:0] value, output bit taken);
        @(negedge clk);
        clear_code = value;
        clear_req = 1'b1;
        @(negedge clk);
        clear_req = 1'b0;
        taken = busy;
    endtask

    task automatic wait_idle();
        for (int n = 0; n < BUSY_TIMEOUT && busy; n++) @(negedge clk);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Read, clear and read again after the clear
    task automatic read_and_clear();
        logic [WIDTH-1:0] value;
        bit taken;
        read_code(value);
        for (int attempt = 0; attempt < RETRIES; attempt++) begin
            request_clear(value, taken);
            if (taken) break;
            read_code(value);
        end
        wait_idle();
        read_code(value);
    endtask

    // Drive one damped burst
    // The first sample is one step after the start, so the model's lags see
    // the DC value up to the burst. Amplitude is the largest rise of the
    // supply minus vss.
    task automatic burst(input real amplitude, input rail_t rail, input bit negative_first);
        real sign;
        real scale;
        real wave;
        logic [WIDTH-1:0] bits;
        sign = ((rail == RAIL_VSS) ^ negative_first) ? -1.0 : 1.0;
        scale = amplitude / ((sign > 0.0) ? peak_first : peak_second);
        bits = channels_set(amplitude, rail);
        for (int i = 1; i <= BURST_STEPS; i++) begin
            #(BURST_STEP);
            wave = sign * scale * $exp(-i * BURST_STEP / BURST_DECAY)
                   * $sin(2.0 * PI * BURST_HZ_GHZ * i * BURST_STEP);
            case (rail)
                RAIL_VSS: vss = -wave;
                RAIL_VDDIO: vddio = VDDIO_ON + wave;
                default: vdd = VDD_ON + wave;
            endcase
            if (i == peak_step) note_burst(bits);
        end
        case (rail)
            RAIL_VSS: vss = 0.0;
            RAIL_VDDIO: vddio = VDDIO_ON;
            default: vdd = VDD_ON;
        endcase
    endtask

    // Start a burst a few ns after a clock edge
    // Bursts start 2 to 14 ns after a rising edge, so the first peak and the
    // trip of either polarity fall between the same two edges.
    task automatic burst_after_edge(input real offset, input real amplitude, input rail_t rail,
                                    input bit negative_first);
        @(posedge clk);
        #(offset);
        burst(amplitude, rail, negative_first);
    endtask

    // Pick VDD or VSS, and VDDIO too with two banks
    function automatic rail_t random_rail();
        if (BANKS == 1) return (uniform(0.0, 1.0) < 0.5) ? RAIL_VSS : RAIL_VDD;
        return rail_t'($rtoi(uniform(0.0, 3.0)));
    endfunction

    task automatic random_burst(input real low, input real high);
        burst_after_edge(uniform(2.0, 14.0), random_amplitude(low, high), random_rail(),
                         uniform(0.0, 1.0) < 0.5);
    endtask

    // Burst on a random rail above the highest channel set in the banks that it reaches
    task automatic larger_burst(input logic [WIDTH-1:0] value);
        rail_t rail;
        logic [WIDTH-1:0] reached;
        int top;
        rail = random_rail();
        reached = value & rail_banks(rail);
        top = 0;
        for (int bank = 0; bank < BANKS; bank++)
            for (int k = 0; k < 4; k++) if (reached[4*bank+k] && k + 1 > top) top = k + 1;
        if (top < 4)
            burst_after_edge(uniform(2.0, 14.0), random_amplitude(trip[top] * (1.0 + TRIP_MARGIN), 2.5),
                             rail, uniform(0.0, 1.0) < 0.5);
    endtask

    // Keep a random amplitude away from every trip point
    function automatic real random_amplitude(input real low, input real high);
        real amplitude;
        bit near;
        do begin
            amplitude = uniform(low, high);
            near = 1'b0;
            for (int k = 0; k < 4; k++)
                if (amplitude > trip[k] * (1.0 - TRIP_MARGIN) && amplitude < trip[k] * (1.0 + TRIP_MARGIN))
                    near = 1'b1;
        end while (near);
        return amplitude;
    endfunction

    // Ramp VDD or VDDIO between two levels in 5 ns steps
    task automatic ramp_supply(input rail_t rail, input real from, input real to, input real duration);
        int steps;
        steps = $rtoi(duration / RAMP_STEP);
        for (int i = 1; i <= steps; i++) begin
            #(RAMP_STEP);
            if (rail == RAIL_VDDIO) vddio = from + (to - from) * i / steps;
            else vdd = from + (to - from) * i / steps;
        end
    endtask

    // Gate a supply off and ramp it again as the power switch does
    task automatic power_cycle(input rail_t rail);
        real level;
        level = (rail == RAIL_VDDIO) ? VDDIO_ON : VDD_ON;
        ramp_supply(rail, level, 0.0, 1000.0);
        expected_raw &= ~rail_banks(rail);
        unsure &= ~rail_banks(rail);
        #(10000.0);
        ramp_supply(rail, 0.0, level, 10000.0);
        #(10000.0);
    endtask

    // Tally of each directed case
    int case_checks;
    int case_failures;

    task automatic case_start(input string name);
        case_checks = checks;
        case_failures = failures;
        $display("case %s: start", name);
    endtask

    task automatic case_end(input string name);
        $display("case %s: %0d checks, %0d failures", name, checks - case_checks,
                 failures - case_failures);
    endtask

    // Directed cases
    task automatic case_clear_burst();
        logic [WIDTH-1:0] value;
        bit taken;
        case_start("a (burst during the clear)");
        burst_after_edge(5.0, 1.1, RAIL_VDD, 1'b0);
        wait_cycles(10);
        read_code(value);
        request_clear(value, taken);
        #(600.0);
        burst_after_edge(6.0, 2.0, RAIL_VSS, 1'b0);
        wait_idle();
        read_code(value);

        burst_after_edge(5.0, 1.3, RAIL_VDD, 1'b1);
        wait_cycles(10);
        read_code(value);
        request_clear(value, taken);

        // Start a burst 3 ns after rst falls, where the model is armed again
        #(CLEAR_CYCLES * PERIOD - 14.0);
        burst_after_edge(6.0, 1.3, RAIL_VDD, 1'b0);
        wait_idle();
        read_and_clear();
        case_end("a (burst during the clear)");
    endtask

    task automatic case_power_cycle();
        logic [WIDTH-1:0] value;
        case_start("b (power cycle of VDD)");
        burst_after_edge(8.0, 2.0, RAIL_VDD, 1'b0);
        if (BANKS == 2) burst_after_edge(8.0, 1.3, RAIL_VDDIO, 1'b0);
        wait_cycles(10);
        read_code(value);
        power_cycle(RAIL_VDD);
        read_code(value);
        burst_after_edge(8.0, 1.3, RAIL_VDD, 1'b1);
        wait_cycles(10);
        read_and_clear();
        case_end("b (power cycle of VDD)");
    endtask

    task automatic case_early_read();
        logic [WIDTH-1:0] value;
        case_start("c (read 30 ns after a burst)");
        fork
            burst_after_edge(4.0, 1.6, RAIL_VSS, 1'b1);
            begin
                @(posedge clk);
                #(PERIOD);
                read_code(value);
                read_code(value);
                read_code(value);
            end
        join
        wait_cycles(5);
        read_and_clear();
        case_end("c (read 30 ns after a burst)");
    endtask

    task automatic case_first_stage();
        logic [WIDTH-1:0] value;
        bit taken;
        case_start("d (bit in the first synchroniser stage)");
        burst_after_edge(5.0, 1.1, RAIL_VDD, 1'b0);
        wait_cycles(10);
        read_code(value);
        fork
            burst_after_edge(4.0, 1.6, RAIL_VDD, 1'b0);
            begin
                @(posedge clk);
                @(negedge clk);
                request_clear(value, taken);
            end
        join
        wait_idle();
        read_code(value);

        // Fire one cycle earlier, so the bit reaches the second stage and the clear is refused
        burst_after_edge(5.0, 1.1, RAIL_VSS, 1'b1);
        wait_cycles(10);
        read_code(value);
        fork
            burst_after_edge(4.0, 1.6, RAIL_VSS, 1'b0);
            begin
                @(posedge clk);
                @(negedge clk);
                @(negedge clk);
                request_clear(value, taken);
            end
        join
        read_and_clear();
        case_end("d (bit in the first synchroniser stage)");
    endtask

    task automatic case_stale_clear();
        logic [WIDTH-1:0] value;
        bit taken;
        case_start("e (larger burst between a read and its clear)");
        burst_after_edge(5.0, 1.1, RAIL_VDD, 1'b0);
        wait_cycles(10);
        read_code(value);
        burst_after_edge(9.0, 1.9, RAIL_VSS, 1'b1);
        wait_cycles(10);
        request_clear(value, taken);
        wait_idle();
        read_and_clear();
        case_end("e (larger burst between a read and its clear)");
    endtask

    // Step every raw code of each bank through the fill
    // The model's channels always set as a thermometer, so the bench drives the
    // channel outputs itself here. With two banks, bank 1 takes the complement
    // of bank 0, whose highest bit always differs.
    task automatic case_fill();
        logic [WIDTH-1:0] value;
        logic [WIDTH-1:0] pattern;
        case_start("f (fill of each bank, channel outputs driven)");
        @(negedge clk);
        driving = 1'b1;
        for (int raw = 0; raw < 16; raw++) begin
            pattern = in_bank(0, raw[3:0]);
            if (BANKS == 2) pattern |= in_bank(1, ~raw[3:0]);
            driven_raw = pattern;
            expected_raw = pattern;
            wait_cycles(4);
            read_code(value);
            driven_raw = '0;
            expected_raw = '0;
            wait_cycles(4);
        end
        driving = 1'b0;
        read_code(value);
        case_end("f (fill of each bank, channel outputs driven)");
    endtask

    // Two-bank cases
    task automatic case_single_bank();
        case_start("g (burst on one bank's supply)");
        burst_after_edge(5.0, 1.3, RAIL_VDDIO, 1'b0);
        wait_cycles(10);
        read_and_clear();
        burst_after_edge(7.0, 1.6, RAIL_VDD, 1'b1);
        wait_cycles(10);
        read_and_clear();
        burst_after_edge(3.0, 2.0, RAIL_VDDIO, 1'b1);
        wait_cycles(10);
        read_and_clear();
        case_end("g (burst on one bank's supply)");
    endtask

    task automatic case_both_banks();
        case_start("h (both banks set together)");
        fork
            burst_after_edge(5.0, 1.1, RAIL_VDD, 1'b0);
            burst_after_edge(5.0, 1.9, RAIL_VDDIO, 1'b1);
        join
        wait_cycles(10);
        read_and_clear();
        burst_after_edge(6.0, 1.6, RAIL_VSS, 1'b0);
        wait_cycles(10);
        read_and_clear();
        case_end("h (both banks set together)");
    endtask

    task automatic case_one_bank_clear();
        logic [WIDTH-1:0] value;
        bit taken;
        case_start("i (clear_code that matches one bank only)");
        burst_after_edge(5.0, 1.3, RAIL_VDD, 1'b0);
        burst_after_edge(5.0, 1.1, RAIL_VDDIO, 1'b0);
        wait_cycles(10);
        read_code(value);

        // Clear with bank 1 left at zero, then with bank 0 left at zero
        request_clear(value & in_bank(0, 4'b1111), taken);
        check(!taken, $sformatf("clear of %b refused against %b", value & in_bank(0, 4'b1111), value));
        request_clear(value & in_bank(1, 4'b1111), taken);
        check(!taken, $sformatf("clear of %b refused against %b", value & in_bank(1, 4'b1111), value));

        // Grow bank 1 between the read and the clear
        burst_after_edge(9.0, 1.9, RAIL_VDDIO, 1'b1);
        wait_cycles(10);
        request_clear(value, taken);
        check(!taken, $sformatf("stale clear of %b refused after bank 1 grew", value));
        read_and_clear();
        case_end("i (clear_code that matches one bank only)");
    endtask

    // Random rounds of bursts, reads and clears
    task automatic random_round(input int round);
        logic [WIDTH-1:0] value;
        bit taken;
        #(uniform(200.0, 2000.0));
        repeat ($rtoi(uniform(0.0, 2.99))) random_burst(0.5, 2.5);
        wait_cycles($rtoi(uniform(0.0, 60.0)));
        read_code(value);

        if (uniform(0.0, 1.0) < 0.4) larger_burst(value);
        wait_cycles($rtoi(uniform(0.0, 30.0)));

        for (int attempt = 0; attempt < RETRIES; attempt++) begin
            request_clear(value, taken);
            if (taken) break;
            read_code(value);
        end
        if (taken && uniform(0.0, 1.0) < 0.3) begin
            #(uniform(0.0, CLEAR_CYCLES * PERIOD + 60.0));
            random_burst(0.5, 2.5);
        end
        wait_idle();
        read_code(value);
        if (round % 10 == 9) $display("random: %0d rounds, %0d checks, %0d failures", round + 1,
                                      checks, failures);
    endtask

    // Find the trip points and the burst's peaks
    task automatic setup_bench();
        real wave;
        $display("banks: %0d", BANKS);
        for (int k = 0; k < 4; k++) begin
            trip[k] = bank_model[0].model.von_n[k] / bank_model[0].model.s_n[k];
            if (bank_model[0].model.von_p[k] / bank_model[0].model.s_p[k] < trip[k])
                trip[k] = bank_model[0].model.von_p[k] / bank_model[0].model.s_p[k];
            $display("channel %0d: trip point %.4f V from the model's parameters", k + 1, trip[k]);
        end
        peak_first = 0.0;
        peak_second = 0.0;
        for (int i = 1; i <= BURST_STEPS; i++) begin
            wave = $exp(-i * BURST_STEP / BURST_DECAY) * $sin(2.0 * PI * BURST_HZ_GHZ * i * BURST_STEP);
            if (wave > peak_first) begin
                peak_first = wave;
                peak_step = i;
            end
            if (-wave > peak_second) peak_second = -wave;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1;
        setup_bench();

        // Power up with the sequencer in reset for the first cycles
        fork
            ramp_supply(RAIL_VDD, 0.0, VDD_ON, 10000.0);
            if (BANKS == 2) ramp_supply(RAIL_VDDIO, 0.0, VDDIO_ON, 10000.0);
            begin
                wait_cycles(4);
                rst_n = 1'b1;
            end
        join
        #(10000.0);

        case_clear_burst();
        case_power_cycle();
        case_early_read();
        case_first_stage();
        case_stale_clear();
        case_fill();
        if (BANKS == 2) begin
            case_single_bank();
            case_both_banks();
            case_one_bank_clear();
        end

        $display("random: start");
        for (int round = 0; round < RANDOM_ROUNDS; round++) begin
            random_round(round);
            if (round == RANDOM_ROUNDS / 2 - 1) begin
                $display("random: power cycle of VDD");
                power_cycle(RAIL_VDD);
            end
            if (BANKS == 2 && round == 3 * RANDOM_ROUNDS / 4 - 1) begin
                $display("random: power cycle of VDDIO");
                power_cycle(RAIL_VDDIO);
            end
        end

        $display("bursts lost by design: %0d, reads left unchecked: %0d", lost_bursts, unchecked_reads);
        $display("failures_banks%0d = %0d", BANKS, failures);
        $display("checks_banks%0d = %0d", BANKS, checks);
        $display("logic_tb done");
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic_tb: time limit reached");
    end

endmodule

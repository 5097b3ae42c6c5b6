// Self-test terms of the channel model
`timescale 1ns / 1ps

module tb_model_selftest;

    localparam real VDD_ON = 3.3;
    localparam real BELOW_POR = 0.95;
    localparam real ABOVE_POR = 1.05;
    localparam real SAMPLE = 10.0;
    localparam real RIPPLE = 1.0e-3;
    localparam real PULSE = 200.0;
    localparam real CLEAR_WIDTH = 250.0;
    localparam real SETTLE = 50.0;

    // Times from the end of each pulse to the fall of clr; rst falls 3 ns later
    // They rest on the model's defaults tau_n = tau_p = 1 us, von_n = von_p = 0.868 V (channel 1)
    // and 0.870 V, vddl = 1.2 V and release_delay = 3 ns, with VDD at 3.3 V. The NMOS drive
    // 1.2 V * exp(-t / tau) falls through V_on at 0.32 us (0.16 us with tau halved, 0.64 us with it
    // doubled), and the PMOS drive 3.3 V * exp(-t / tau) at 1.33 us (0.67 us, 2.67 us). So each
    // early clear fails with tau halved, each middle clear with tau doubled or the decay's sign
    // swapped, and each late clear with the sign swapped.
    localparam real N_EARLY = 300.0;
    localparam real N_MIDDLE = 450.0;
    localparam real P_EARLY = 1000.0;
    localparam real P_MIDDLE = 2000.0;
    localparam real LATE = 5000.0;

    real supply = 0.0;
    real ripple = RIPPLE;
    real vdd = 0.0;
    real vss = 0.0;
    logic clr = 1'b0;
    logic testn = 1'b0;
    logic testp = 1'b0;
    logic [3:0] code_raw;
    logic [3:0] code_seen = 4'b0000;

    int checks = 0;
    int failures = 0;
    int case_failures = 0;
    real released;

    esd_tdc_model model (
        .vdd(vdd),
        .vss(vss),
        .clr(clr),
        .testn(testn),
        .testp(testp),
        .code_raw(code_raw)
    );

    // Sample the supply every 10 ns with 1 mV of ripple
    // The model moves its rail and lags only when vdd or vss changes, so a flat supply would
    // freeze its power-on hold.
    always begin
        #(SAMPLE);
        ripple = -ripple;
        vdd = supply + ripple;
    end

    // Collect every bit that rises within a case, however briefly
    always @(code_raw) code_seen = code_seen | code_raw;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            case_failures++;
            $display("  FAIL %s (t = %0.1f ns, code %b, supply %0.3f V)", what, $realtime, code_raw, supply);
        end
    endtask

    task automatic check_code(input logic [3:0] expected, input string what);
        check(code_raw === expected, $sformatf("%s: code %b", what, expected));
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        code_seen = 4'b0000;
        $display("case %s: start", name);
    endtask

    task automatic end_case(input string name);
        if (case_failures == 0) $display("case %s: pass", name);
        else $display("case %s: fail (%0d)", name, case_failures);
    endtask

    task automatic ramp(input real target, input real duration);
        real from = supply;
        int steps = int'(duration / SAMPLE);
        for (int n = 1; n <= steps; n++) begin
            supply = from + (target - from) * n / steps;
            #(SAMPLE);
        end
    endtask

    // Pulse one test input for 200 ns and note when it falls
    task automatic pulse(input logic pmos_path, input logic [3:0] expected);
        if (pmos_path) testp = 1'b1;
        else testn = 1'b1;
        #(PULSE / 2);
        check_code(expected, "halfway through the pulse");
        #(PULSE / 2);
        if (pmos_path) testp = 1'b0;
        else testn = 1'b0;
        released = $realtime;
        #1;
        check_code(expected, "as the pulse ends");
    endtask

    // Clear so that clr falls the given time after the pulse ended
    task automatic clear_after(input real delay, input logic [3:0] held, input logic [3:0] expected);
        #(released + delay - CLEAR_WIDTH - $realtime);
        check_code(held, "before the clear");
        clr = 1'b1;
        #(CLEAR_WIDTH - 1.0);
        check_code(4'b0000, "while rst is high");
        #1;
        clr = 1'b0;
        #(SETTLE);
        check_code(expected, $sformatf("after a clear %0.2f us after the pulse", delay / 1000.0));
    endtask

    // Clear without a check, so that a failed case does not carry into the next
    task automatic clear_unchecked;
        clr = 1'b1;
        #(CLEAR_WIDTH);
        clr = 1'b0;
        #(SETTLE);
    endtask

    // Pulse one path three times, each pulse followed by one clear
    task automatic run_path(input logic pmos_path, input real early, input real middle);
        string path = pmos_path ? "testp" : "testn";
        string names[3] = '{"_early_clear", "_middle_clear", "_late_clear"};
        real delays[3];
        logic [3:0] after[3] = '{4'b1111, 4'b0000, 4'b0000};

        delays = '{early, middle, LATE};
        for (int n = 0; n < 3; n++) begin
            begin_case({path, names[n]});
            pulse(pmos_path, 4'b1111);
            clear_after(delays[n], 4'b1111, after[n]);
            #1000;
            check_code(after[n], "1 us later");
            end_case({path, names[n]});

            #(LATE);
            clear_unchecked();
            #(LATE);
        end
    endtask

    initial begin
        // Pulse TESTN with the rail off
        // Start 5 ns off the supply samples, so that a bit set between samples shows in code_seen.
        begin_case("testn_rail_off");
        #1005;
        pulse(1'b0, 4'b0000);
        #1000;
        check_code(4'b0000, "1 us after the pulse");
        check(code_seen === 4'b0000, "no bit rose");
        end_case("testn_rail_off");

        // Pulse TESTN just below the power-on level and then raise the rail past it
        // The rail crosses v_por about 60 ns after the step, while the tap of a switch that
        // ignored the rail would still hold 1.1 V, so such a switch would set every bit.
        begin_case("testn_below_power_on");
        ramp(BELOW_POR, 1000.0);
        #5000;
        check(model.por === 1'b1, "power-on hold on below v_por");
        pulse(1'b0, 4'b0000);
        supply = ABOVE_POR;
        #1000;
        check(model.por === 1'b0, "power-on hold off above v_por");
        check_code(4'b0000, "1 us after the rail came up");
        check(code_seen === 4'b0000, "no bit rose");
        end_case("testn_below_power_on");
        clear_unchecked();

        // Power up and clear with both test inputs low
        begin_case("idle_clear");
        ramp(VDD_ON, 10000.0);
        #10000;
        check(model.por === 1'b0, "power-on hold off at 3.3 V");
        released = $realtime;
        clear_after(CLEAR_WIDTH + SAMPLE, 4'b0000, 4'b0000);
        #(LATE);
        check_code(4'b0000, "5 us idle after the clear");
        check(code_seen === 4'b0000, "no bit rose");
        end_case("idle_clear");

        run_path(1'b0, N_EARLY, N_MIDDLE);
        run_path(1'b1, P_EARLY, P_MIDDLE);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("testbench done");
        $finish;
    end

endmodule

// Model trip points under the benches' burst
`timescale 1ns / 1ps

// Four model copies, each on its own supply, under the benches' damped burst
module model_stimulus;

    localparam real PI = 3.141592653589793;
    localparam real START = 5.0;
    localparam real SAMPLE = 0.02;
    localparam int SAMPLES = 2250;

    real supply;
    real frequency = 0.25;  // GHz, the benches' 250 MHz burst
    real damping = 0.05;    // per ns, the benches' 5e7 per second
    real drive[4];
    real offset[4];
    real peak[4];
    real vdd1, vdd2, vdd3, vdd4;
    real vss = 0.0;
    logic clr = 1'b0;
    logic [3:0] code1, code2, code3, code4;

    esd_tdc_model model1 (.vdd(vdd1), .vss(vss), .clr(clr), .testn(1'b0), .testp(1'b0), .code_raw(code1));
    esd_tdc_model model2 (.vdd(vdd2), .vss(vss), .clr(clr), .testn(1'b0), .testp(1'b0), .code_raw(code2));
    esd_tdc_model model3 (.vdd(vdd3), .vss(vss), .clr(clr), .testn(1'b0), .testp(1'b0), .code_raw(code3));
    esd_tdc_model model4 (.vdd(vdd4), .vss(vss), .clr(clr), .testn(1'b0), .testp(1'b0), .code_raw(code4));

    // Damped sine of the SIN source
    function automatic real burst(input real amplitude, input real t);
        if (t < START) return 0.0;
        return amplitude * $exp(-(t - START) * damping) * $sin(2.0 * PI * frequency * (t - START));
    endfunction

    task automatic apply_supplies;
        vdd1 = supply + offset[0];
        vdd2 = supply + offset[1];
        vdd3 = supply + offset[2];
        vdd4 = supply + offset[3];
    endtask

    // Clear and check the bits of {code1, code2, code3, code4} that the bench reads
    task automatic clear_all(input logic [15:0] read_bits);
        clr = 1'b1;
        #1000;
        clr = 1'b0;
        #2000;
        if (({code1, code2, code3, code4} & read_bits) != 16'h0000) begin
            $display("error: a channel is still set after a clear");
            $fatal(1);
        end
    endtask

    // Ramp the supplies in 10 us and let the lags settle
    task automatic power_up(input logic [15:0] read_bits);
        for (int n = 0; n <= 1000; n++) begin
            for (int k = 0; k < 4; k++) offset[k] = supply * (n / 1000.0 - 1.0);
            apply_supplies();
            #10;
        end
        #10000;
        clear_all(read_bits);
    endtask

    // Sample each copy's burst every 20 ps for 45 ns and keep its peak
    task automatic play_bursts;
        for (int k = 0; k < 4; k++) peak[k] = 0.0;
        for (int n = 0; n < SAMPLES; n++) begin
            for (int k = 0; k < 4; k++) begin
                offset[k] = burst(drive[k], n * SAMPLE);
                if (offset[k] > peak[k]) peak[k] = offset[k];
            end
            apply_supplies();
            #(SAMPLE);
        end
    endtask

    // Return the supplies to DC and clear
    task automatic settle_and_clear(input logic [15:0] read_bits);
        for (int k = 0; k < 4; k++) offset[k] = 0.0;
        apply_supplies();
        clear_all(read_bits);
    endtask

endmodule

module model_trip;

    // Each copy is read on its own channel alone
    localparam logic [15:0] OWN_CHANNELS = {4'b0001, 4'b0010, 4'b0100, 4'b1000};

    real nominal[4] = '{1.0, 1.2, 1.45, 1.75};
    int steps = 14;
    real low[4];
    real high[4];
    logic [3:0] fired;

    model_stimulus stimulus ();

    // Run one burst on every copy and read its own channel
    task automatic run_trial(input string group);
        stimulus.play_bursts();
        fired = {stimulus.code4[3], stimulus.code3[2], stimulus.code2[1], stimulus.code1[0]};
        for (int k = 0; k < 4; k++)
            $display("trial %s %0d %.6f %0d", group, k + 1, stimulus.peak[k], fired[k]);
        stimulus.settle_and_clear(OWN_CHANNELS);
    endtask

    initial begin
        real gain;
        int sign;

        // Read the supply and the burst shape
        if (!$value$plusargs("vdd=%f", stimulus.supply)) begin
            $display("error: no +vdd given");
            $fatal(1);
        end
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("frequency=%f", stimulus.frequency));
        void'($value$plusargs("damping=%f", stimulus.damping));
        if (!(stimulus.frequency > 0.0) || !(stimulus.damping > 0.0)) begin
            $display("error: +frequency and +damping must be positive");
            $fatal(1);
        end

        stimulus.power_up(OWN_CHANNELS);

        // Bisect every copy's burst amplitude, first peak up and then down
        for (int polarity = 0; polarity < 2; polarity++) begin
            sign = polarity == 0 ? 1 : -1;
            // Drive over the rise that reaches the pins: the first rise comes after one quarter
            // period for a burst that rises first and after three for one that dips first
            gain = $exp((polarity == 0 ? 1 : 3) * stimulus.damping / (4.0 * stimulus.frequency));
            for (int k = 0; k < 4; k++) begin
                low[k] = 0.5 * nominal[k] * gain;
                high[k] = 1.6 * nominal[k] * gain;
            end
            for (int step = 0; step < steps; step++) begin
                for (int k = 0; k < 4; k++) stimulus.drive[k] = sign * (low[k] + high[k]) / 2;
                run_trial(polarity == 0 ? "model_pos" : "model_neg");
                for (int k = 0; k < 4; k++) begin
                    if (fired[k]) high[k] = (low[k] + high[k]) / 2;
                    else low[k] = (low[k] + high[k]) / 2;
                end
            end
        end
        $finish;
    end

endmodule

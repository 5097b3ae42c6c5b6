// Model code against burst amplitude
`timescale 1ns / 1ps

module model_transfer;

    localparam real PI = 3.141592653589793;
    localparam real FREQUENCY = 0.25;
    localparam real DAMPING = 0.05;
    localparam real START = 5.0;
    localparam real SAMPLE = 0.02;
    localparam int SAMPLES = 2250;

    real supply;
    real target[4];
    real drive[4];
    real offset[4];
    real peak[4];
    int sign[4];
    int used;
    real vdd1, vdd2, vdd3, vdd4;
    real vss = 0.0;
    logic clr = 1'b0;
    logic [3:0] code1, code2, code3, code4;
    logic [3:0] codes[4];

    // Four copies, so four points run at once
    esd_tdc_model model1 (.vdd(vdd1), .vss(vss), .clr(clr), .code_raw(code1));
    esd_tdc_model model2 (.vdd(vdd2), .vss(vss), .clr(clr), .code_raw(code2));
    esd_tdc_model model3 (.vdd(vdd3), .vss(vss), .clr(clr), .code_raw(code3));
    esd_tdc_model model4 (.vdd(vdd4), .vss(vss), .clr(clr), .code_raw(code4));

    // Damped sine of the benches' SIN source
    function automatic real burst(input real amplitude, input real t);
        if (t < START) return 0.0;
        return amplitude * $exp(-(t - START) * DAMPING) * $sin(2.0 * PI * FREQUENCY * (t - START));
    endfunction

    // Largest rise of a unit burst of either sign, as the sampled pins see it
    function automatic real unit_peak(input int polarity);
        real best = 0.0;
        for (int n = 0; n < SAMPLES; n++)
            if (burst(polarity, n * SAMPLE) > best) best = burst(polarity, n * SAMPLE);
        return best;
    endfunction

    task automatic apply_supplies;
        vdd1 = supply + offset[0];
        vdd2 = supply + offset[1];
        vdd3 = supply + offset[2];
        vdd4 = supply + offset[3];
    endtask

    task automatic clear_all;
        clr = 1'b1;
        #1000;
        clr = 1'b0;
        #2000;
        if ({code1, code2, code3, code4} != 16'h0000) begin
            $display("error: a channel is still set after a clear");
            $fatal(1);
        end
    endtask

    // Run up to four points and print each copy's whole code
    task automatic run_points;
        for (int k = 0; k < 4; k++) begin
            drive[k] = k < used ? sign[k] * target[k] / unit_peak(sign[k]) : 0.0;
            peak[k] = 0.0;
        end
        for (int n = 0; n < SAMPLES; n++) begin
            for (int k = 0; k < 4; k++) begin
                offset[k] = burst(drive[k], n * SAMPLE);
                if (offset[k] > peak[k]) peak[k] = offset[k];
            end
            apply_supplies();
            #(SAMPLE);
        end
        codes[0] = code1;
        codes[1] = code2;
        codes[2] = code3;
        codes[3] = code4;
        for (int k = 0; k < used; k++)
            $display("point %0d %.6f %.6f %b", sign[k], target[k], peak[k], codes[k]);
        for (int k = 0; k < 4; k++) offset[k] = 0.0;
        apply_supplies();
        clear_all();
        used = 0;
    endtask

    initial begin
        string path;
        int file;
        int fields;
        int polarity;
        real amplitude;

        if (!$value$plusargs("vdd=%f", supply) || !$value$plusargs("points=%s", path)) begin
            $display("error: +vdd and +points are needed");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end

        // Ramp the supplies in 10 us and let the lags settle
        for (int n = 0; n <= 1000; n++) begin
            for (int k = 0; k < 4; k++) offset[k] = supply * (n / 1000.0 - 1.0);
            apply_supplies();
            #10;
        end
        #10000;
        clear_all();

        // Read 'polarity amplitude' lines, four at a time
        used = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f\n", polarity, amplitude);
            if (fields != 2) begin
                $display("error: unreadable line in %s", path);
                $fatal(1);
            end
            sign[used] = polarity;
            target[used] = amplitude;
            used++;
            if (used == 4) run_points();
        end
        if (used > 0) run_points();
        $fclose(file);
        $finish;
    end

endmodule

// Model code against burst amplitude
`timescale 1ns / 1ps

module model_transfer;

    localparam logic [15:0] ALL_CHANNELS = 16'hffff;

    real target[4];
    int sign[4];
    int used;
    logic [3:0] codes[4];

    // Four model copies from the trip bench, so four points run at once
    model_stimulus stimulus ();

    // Largest rise of a unit burst of either sign, as the sampled pins see it
    function automatic real unit_peak(input int polarity);
        real best = 0.0;
        real value;
        for (int n = 0; n < stimulus.SAMPLES; n++) begin
            value = stimulus.burst(polarity, n * stimulus.SAMPLE);
            if (value > best) best = value;
        end
        return best;
    endfunction

    // Run up to four points and print each copy's whole code
    task automatic run_points;
        for (int k = 0; k < 4; k++)
            stimulus.drive[k] = k < used ? sign[k] * target[k] / unit_peak(sign[k]) : 0.0;
        stimulus.play_bursts();
        codes[0] = stimulus.code1;
        codes[1] = stimulus.code2;
        codes[2] = stimulus.code3;
        codes[3] = stimulus.code4;
        for (int k = 0; k < used; k++)
            $display("point %0d %.6f %.6f %b", sign[k], target[k], stimulus.peak[k], codes[k]);
        stimulus.settle_and_clear(ALL_CHANNELS);
        used = 0;
    endtask

    initial begin
        string path;
        int file;
        int fields;
        int polarity;
        real amplitude;

        if (!$value$plusargs("vdd=%f", stimulus.supply) || !$value$plusargs("points=%s", path)) begin
            $display("error: +vdd and +points are needed");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end

        stimulus.power_up(ALL_CHANNELS);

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

// ESD converter real-number model
`timescale 1ns / 1ps

module esd_tdc_model (
    input  var real  vdd,
    input  var real  vss,
    input  logic     clr,
    input  logic     testn = 1'b0,
    input  logic     testp = 1'b0,
    output logic [3:0] code_raw
);

    // Nominal parameters, replaced by +model_params=FILE
    // The defaults put each NMOS path on its nominal trip point and each PMOS path 5% above it.
    real s_n[4] = '{0.868, 0.725, 0.600, 0.497};
    real s_p[4] = '{0.827, 0.690, 0.571, 0.473};
    real von_n[4] = '{0.868, 0.870, 0.870, 0.870};
    real von_p[4] = '{0.868, 0.870, 0.870, 0.870};
    real tau_n[4] = '{1.0e3, 1.0e3, 1.0e3, 1.0e3};
    real tau_p[4] = '{1.0e3, 1.0e3, 1.0e3, 1.0e3};
    real tau_rail = 170.0;
    // Power-on level and clear delay at tt from the model bench (make transfer, commit f4bdd2b)
    real v_por = 0.978;
    real clear_delay = 147.2;
    real clear_min = 100.0;
    real release_delay = 3.0;
    // Self-test level of yn, VDDL at tt
    real vddl = 1.2;

    real v;
    real lag_n[4];
    real lag_p[4];
    real test_n[4];
    real test_p[4];
    real rail;
    real dt;
    real last_time;
    logic [3:0] state;
    logic por;
    logic rst;
    time clr_rise;
    logic self_tested;
    logic test_n_on;
    logic test_p_on;
    real test_n_start;
    real test_p_start;
    real test_n_release;
    real test_p_release;

    // Read the parameters of the run
    initial begin
        string path;
        string name;
        real value;
        int file;
        int fields;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "esd_tdc_model: cannot open %s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields == 2) set_parameter(name, value);
                else if (fields > 0) $fatal(1, "esd_tdc_model: unreadable line in %s", path);
            end
            $fclose(file);
        end
    end

    task automatic set_parameter(input string name, input real value);
        string digit;
        string stem;
        int channel;
        digit = name.substr(name.len() - 1, name.len() - 1);
        stem = name.substr(0, name.len() - 2);
        channel = digit.atoi() - 1;
        if (channel < 0 || channel > 3) stem = "";
        // Compare with == because Icarus 13 mismatches string case labels of unequal length.
        if (stem == "s_n") s_n[channel] = value;
        else if (stem == "s_p") s_p[channel] = value;
        else if (stem == "von_n") von_n[channel] = value;
        else if (stem == "von_p") von_p[channel] = value;
        else if (stem == "tau_n") tau_n[channel] = value;
        else if (stem == "tau_p") tau_p[channel] = value;
        else if (name == "tau_rail") tau_rail = value;
        else if (name == "v_por") v_por = value;
        else if (name == "clear_delay") clear_delay = value;
        else if (name == "clear_min") clear_min = value;
        else if (name == "release_delay") release_delay = value;
        else if (name == "vddl") vddl = value;
        else $fatal(1, "esd_tdc_model: unknown parameter %s", name);
    endtask

    // Start unpowered and clear
    initial begin
        last_time = 0.0;
        rail = 0.0;
        state = '0;
        rst = 1'b0;
        clr_rise = 0;
        self_tested = 1'b0;
        test_n_on = 1'b0;
        test_p_on = 1'b0;
        test_n_start = 0.0;
        test_p_start = 0.0;
        test_n_release = 0.0;
        test_p_release = 0.0;
        for (int k = 0; k < 4; k++) begin
            lag_n[k] = 0.0;
            lag_p[k] = 0.0;
            test_n[k] = 0.0;
            test_p[k] = 0.0;
        end
    end

    // Clear through the shifter's glitch filter
    // rst rises clear_delay after clr if clr stays high that long and at least clear_min,
    // so a shorter clr never reaches rst, and it falls release_delay after clr.
    always @(posedge clr) begin
        clr_rise = $time;
        fork
            begin
                #(clear_delay > clear_min ? clear_delay : clear_min);
                if (clr && $time - clr_rise >= clear_min) rst = 1'b1;
            end
        join_none
    end

    always @(negedge clr) begin
        fork
            begin
                #(release_delay);
                if (!clr) rst = 1'b0;
            end
        join_none
    end

    // Lag, share and latch of each channel
    // Each lag is the exact step response over dt with the previous v held, so a quiet input may be
    // sampled rarely. Holding the new v instead would pull every lag onto the first sample of a burst.
    always @(vdd, vss) begin
        dt = $realtime - last_time;
        last_time = $realtime;
        rail = rail + (v - rail) * (1.0 - $exp(-dt / tau_rail));
        for (int k = 0; k < 4; k++) begin
            lag_n[k] = lag_n[k] + (v - lag_n[k]) * (1.0 - $exp(-dt / tau_n[k]));
            lag_p[k] = lag_p[k] + (v - lag_p[k]) * (1.0 - $exp(-dt / tau_p[k]));
        end
        v = vdd - vss;
        por = rail < v_por;
        // Leave the test drives at 0 until a switch has closed, since their exponentials would
        // slow every trip and transfer run.
        if (self_tested) drive_taps();
        for (int k = 0; k < 4; k++) begin
            if (rst || por) state[k] = 1'b0;
            else if (s_n[k] * (v - lag_n[k]) + test_n[k] > von_n[k] || s_p[k] * (v - lag_p[k]) + test_p[k] > von_p[k]) state[k] = 1'b1;
        end
    end

    // Self-test drive on each tap
    // A closed switch holds yn at VDDL and xp at VSS. Once open, each tap decays through its lag
    // from the drive that it held.
    task automatic drive_taps;
        for (int k = 0; k < 4; k++) begin
            test_n[k] = test_n_on ? vddl : test_n_start * $exp(-($realtime - test_n_release) / tau_n[k]);
            test_p[k] = test_p_on ? v : test_p_start * $exp(-($realtime - test_p_release) / tau_p[k]);
        end
    endtask

    // Switch the taps through the shifters on vddf
    // The divider's share is left to the samples of the rail, so that with both test inputs low
    // nothing here sets a bit; a tap still above V_on sets its bit again when rst falls.
    always @(testn, testp, por, negedge rst) begin
        if (test_n_on && !(testn === 1'b1 && por === 1'b0)) begin
            test_n_start = vddl;
            test_n_release = $realtime;
        end
        if (test_p_on && !(testp === 1'b1 && por === 1'b0)) begin
            test_p_start = v;
            test_p_release = $realtime;
        end
        test_n_on = testn === 1'b1 && por === 1'b0;
        test_p_on = testp === 1'b1 && por === 1'b0;
        if (test_n_on || test_p_on) self_tested = 1'b1;
        drive_taps();
        for (int k = 0; k < 4; k++)
            if (!rst && !por && (test_n[k] > von_n[k] || test_p[k] > von_p[k])) state[k] = 1'b1;
    end

    always @(posedge rst) state = '0;

    assign code_raw = state;

endmodule

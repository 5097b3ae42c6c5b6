// Read-and-clear firmware for the benches
`timescale 1ns / 1ps

module fw_reads (
    input  logic       read_now,
    input  logic [3:0] code_pin,
    output logic       clr,
    output logic [3:0] read_code,
    output logic       done
);

    localparam int RESET_CYCLES = 4;
    localparam int RETRIES = 3;
    localparam int BUSY_TIMEOUT = 200;

    logic clk = 1'b0;
    logic rst_n;
    logic clear_req = 1'b0;
    logic [3:0] clear_code = 4'b0000;
    logic [3:0] code;
    logic event_flag;
    logic busy;

    tdc_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .code_raw(code_pin),
        .clear_req(clear_req),
        .clear_code(clear_code),
        .clr(clr),
        .code(code),
        .event_flag(event_flag),
        .busy(busy)
    );

    // Run the sequencer clock at 50 MHz
    always #10 clk = ~clk;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        read_code = 4'b0000;
        done = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        forever begin
            // Read on each rising read_now
            @(posedge read_now);
            @(negedge clk);
            done = 1'b0;
            read_code = code;

            // Request the clear, and read again if it was refused
            for (int attempt = 0; attempt < RETRIES; attempt++) begin
                clear_code = read_code;
                clear_req = 1'b1;
                @(negedge clk);
                clear_req = 1'b0;
                @(negedge clk);
                if (busy) break;
                $display("firmware: clear of %b refused at %0t, reading again", read_code, $time);
                read_code = code;
            end

            // Wait for busy to fall
            for (int cycle = 0; cycle < BUSY_TIMEOUT && busy; cycle++) @(negedge clk);
            done = !busy;
            if (done) $display("firmware: read %b and cleared at %0t", read_code, $time);
            else $display("firmware: read %b, busy still high at %0t", read_code, $time);
        end
    end

endmodule

// Read-and-clear firmware for the two-bank bench
`timescale 1ns / 1ps

// Keep every input in one vector and every output in another, since d_cosim's Verilator
// path does not keep the order of separate ports. The bench lists each vector's nodes from
// its most significant bit.
module fw_banks (
    input  logic [8:0] bench_in,
    output logic [9:0] bench_out
);

    localparam int BANKS = 2;
    localparam int RESET_CYCLES = 4;
    localparam int RETRIES = 3;
    localparam int BUSY_TIMEOUT = 200;

    logic read_now;
    logic [4*BANKS-1:0] code_pin;
    logic clr;
    logic [4*BANKS-1:0] read_code;
    logic done;

    logic clk = 1'b0;
    logic rst_n;
    logic clear_req = 1'b0;
    logic [4*BANKS-1:0] clear_code = '0;
    logic [4*BANKS-1:0] code;
    logic event_flag;
    logic busy;

    assign {read_now, code_pin} = bench_in;
    assign bench_out = {clr, read_code, done};

    tdc_seq #(
        .BANKS(BANKS)
    ) sequencer (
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
        read_code = '0;
        done = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        forever begin
            // Read both banks on each rising read_now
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
                $display("firmware: clear of %b %b refused at %0t, reading again",
                         read_code[7:4], read_code[3:0], $time);
                read_code = code;
            end

            // Wait for busy to fall
            for (int cycle = 0; cycle < BUSY_TIMEOUT && busy; cycle++) @(negedge clk);
            done = !busy;
            if (done)
                $display("firmware: read %b %b and cleared at %0t", read_code[7:4], read_code[3:0],
                         $time);
            else
                $display("firmware: read %b %b, busy still high at %0t", read_code[7:4],
                         read_code[3:0], $time);
        end
    end

endmodule

// Sequencer reset test
`timescale 1ns / 1ps

module reset_tb #(
    parameter int BANKS = 1
);

    localparam int WIDTH = 4 * BANKS;
    localparam int OUTPUTS = WIDTH + 3;
    localparam int EDGES = 16;
    localparam real HOLD = 100.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic [WIDTH-1:0] code_raw = 'x;
    logic clear_req = 1'bx;
    logic [WIDTH-1:0] clear_code = 'x;
    logic clr;
    logic [WIDTH-1:0] code;
    logic event_flag;
    logic busy;

    tdc_seq #(
        .BANKS(BANKS)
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

    initial begin
        logic [OUTPUTS-1:0] outputs;
        logic [OUTPUTS-1:0] unknown;
        unknown = '0;

        // Hold reset with every other input unknown
        // rst_n falls from unknown after the start, because a low initial value
        // gives the asynchronous reset no edge while the clock is unknown.
        #1 rst_n = 1'b0;
        #(HOLD);

        // Release with known inputs from the same instant
        // An unknown left on code_raw would reach code on the third edge.
        clk = 1'b0;
        code_raw = '0;
        clear_req = 1'b0;
        clear_code = '0;
        rst_n = 1'b1;

        // Collect the unknown output bits on each edge
        for (int n = 1; n <= EDGES; n++) begin
            #10 clk = 1'b1;
            #1;
            outputs = {clr, code, event_flag, busy};
            for (int i = 0; i < OUTPUTS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
            $display("edge %0d: clr %b code %b event_flag %b busy %b", n, clr, code, event_flag, busy);
            #9 clk = 1'b0;
        end

        $display("unknown_after_reset_banks%0d = %0d", BANKS, $countones(unknown));
        $display("reset_tb done");
        $finish;
    end

endmodule

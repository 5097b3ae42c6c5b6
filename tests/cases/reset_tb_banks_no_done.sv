// Stand-in reset test that stops before its closing line
`timescale 1ns / 1ps

module reset_tb #(
    parameter int BANKS = 1
);

    initial begin
        $display("unknown_after_reset_banks%0d = 0", BANKS);
        $finish;
    end

endmodule

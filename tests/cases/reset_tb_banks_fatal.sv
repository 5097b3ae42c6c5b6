// Stand-in reset test that ends in a fatal error
`timescale 1ns / 1ps

module reset_tb #(
    parameter int BANKS = 1
);

    initial begin
        $display("unknown_after_reset_banks%0d = 0", BANKS);
        $display("reset_tb done");
        $fatal(1, "reset_tb: stand-in fatal error");
    end

endmodule

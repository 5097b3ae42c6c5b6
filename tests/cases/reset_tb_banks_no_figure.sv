// Stand-in reset test that ends without its figure
`timescale 1ns / 1ps

module reset_tb #(
    parameter int BANKS = 1
);

    initial begin
        $display("reset_tb done");
        $finish;
    end

endmodule

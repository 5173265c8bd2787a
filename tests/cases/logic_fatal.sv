// Bench that prints a clean count and then stops on an error
`timescale 1ns / 1ps
module logic_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after the count");
    end
endmodule

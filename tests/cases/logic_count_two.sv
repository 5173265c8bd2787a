// Bench that reports two failures
`timescale 1ns / 1ps
module logic_count_two;
    initial begin
        $display("episode 1 of 1: two checks failed");
        $display("failures = 2");
        $finish_and_return(2);
    end
endmodule

module sulca_logic (ready,
    clk,
    code,
    therm);
 output ready;
 input clk;
 input [1:0] code;
 output [2:0] therm;

 wire \clknet_0_clk ;
 wire \code_q[1] ;

 sg13g2_buf_4 clkbuf_0_clk (.X(\clknet_0_clk ),
    .A(clk));
 sg13g2_inv_1 \code_q[1]$_inv_  (.Y(\code_q[1] ),
    .A(code[1]));
 sg13g2_inv_1 _012_ (.Y(therm[2]),
    .A(\code_q[1] ));
 sg13g2_inv_1 _013_ (.Y(therm[0]),
    .A(code[0]));
 sg13g2_inv_1 _014_ (.Y(therm[1]),
    .A(\clknet_0_clk ));
 sg13g2_inv_1 clkload0 (.A(\clknet_0_clk ));
 sg13g2_fill_2 FILLER_0_0 ();
 assign ready = clk;
endmodule

* SULCA bench clock

* clock at 20 MHz, rising at 25 ns + k x 50 ns
vclock clk_source 0 pulse(0 {vdd} 25n 150p 150p 24.85n 50n)
rclock clk_source clk 50

// SULCA clock gate
`timescale 1ns / 1ps

module sulca_clock_gate (
    input  wire clk,
    input  wire sleep,
    input  wire enable,
    output wire clk_run,
    output wire gclk
);

    wire clk_b;
    wire gclk_b;

    // Stop the clock at the first gate it meets
    // While sleep is high the NOR output rests low, so no cell behind it switches with clk.
    // An inverter in its place would keep the latch and its clock buffers toggling, which
    // costs about 0.5 uA at fast_hot.
    sg13g2_nor2_1 clock_stop (
        .Y (clk_b),
        .A (clk),
        .B (sleep)
    );

    // Rebuild the running clock for the wake-up synchroniser
    sg13g2_inv_1 clock_run (
        .Y (clk_run),
        .A (clk_b)
    );

    // Gate the inverted clock and invert it back, so gclk parks high
    // gclk = ~(clk_b & latched enable). The kit gate's latch is transparent while clk_b is
    // low, and that is exactly when gclk is held high whatever the latch holds. gclk can
    // be low only while clk_b is high, and then the latch is opaque, so an enable change
    // never shortens a pulse. Asleep, clk_b is low, the latch passes enable = 0 and gclk
    // rests high, so the masters of the flops behind it are opaque.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk_b),
        .CLK  (clk_b),
        .GATE (enable)
    );

    sg13g2_inv_1 clock_drive (
        .Y (gclk),
        .A (gclk_b)
    );

endmodule

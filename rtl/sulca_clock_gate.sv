// SULCA clock gate
`timescale 1ns / 1ps

module sulca_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    // Latch the enable while the clock is low
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

endmodule

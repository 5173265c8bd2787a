// SULCA logic for co-simulation
`timescale 1ns / 1ps

module sulca_logic_cosim (
    input  logic [13:0] din,
    output logic [23:0] dout
);

    logic [14:0] therm;
    logic [2:0]  mid;
    logic [2:0]  lsb;
    logic        arst, aen, ready;

    sulca_logic logic_core (
        .clk       (din[10]),
        .rst_n     (din[13]),
        .pd        (din[12]),
        .line_sync (din[11]),
        .code      (din[9:0]),
        .therm     (therm),
        .mid       (mid),
        .lsb       (lsb),
        .arst      (arst),
        .aen       (aen),
        .ready     (ready)
    );

    assign dout = {ready, aen, arst, lsb, mid, therm};

endmodule

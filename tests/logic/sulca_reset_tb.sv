// SULCA logic reset test
`timescale 1ns / 1ps

// One power-up from an all-x state, entering reset from rst_n or pd first
module sulca_reset_case #(
    parameter bit RESET_FIRST = 1'b1
) (
    input logic clk
);

    localparam realtime PERIOD = 50.0;

    logic        rst_n;
    logic        pd;
    logic        line_sync;
    logic [9:0]  code;
    logic [14:0] therm;
    logic [2:0]  mid;
    logic [2:0]  lsb;
    logic        arst;
    logic        aen;
    logic        ready;

    string       name;
    logic [23:0] outputs;
    logic [23:0] unknown;
    bit          watching;
    int          checks;

`ifdef KIT_CELLS
    // The synthesised netlist has one port for every bit
    sulca_logic dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .pd           (pd),
        .line_sync    (line_sync),
        .\code[0]     (code[0]),
        .\code[1]     (code[1]),
        .\code[2]     (code[2]),
        .\code[3]     (code[3]),
        .\code[4]     (code[4]),
        .\code[5]     (code[5]),
        .\code[6]     (code[6]),
        .\code[7]     (code[7]),
        .\code[8]     (code[8]),
        .\code[9]     (code[9]),
        .\therm[0]    (therm[0]),
        .\therm[1]    (therm[1]),
        .\therm[2]    (therm[2]),
        .\therm[3]    (therm[3]),
        .\therm[4]    (therm[4]),
        .\therm[5]    (therm[5]),
        .\therm[6]    (therm[6]),
        .\therm[7]    (therm[7]),
        .\therm[8]    (therm[8]),
        .\therm[9]    (therm[9]),
        .\therm[10]   (therm[10]),
        .\therm[11]   (therm[11]),
        .\therm[12]   (therm[12]),
        .\therm[13]   (therm[13]),
        .\therm[14]   (therm[14]),
        .\mid[0]      (mid[0]),
        .\mid[1]      (mid[1]),
        .\mid[2]      (mid[2]),
        .\lsb[0]      (lsb[0]),
        .\lsb[1]      (lsb[1]),
        .\lsb[2]      (lsb[2]),
        .arst         (arst),
        .aen          (aen),
        .ready        (ready)
    );
`else
    sulca_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .line_sync (line_sync),
        .code      (code),
        .therm     (therm),
        .mid       (mid),
        .lsb       (lsb),
        .arst      (arst),
        .aen       (aen),
        .ready     (ready)
    );
`endif

    assign outputs = {ready, aen, arst, lsb, mid, therm};

    // Record every output bit that is ever x or z once reset has been entered
    always begin
        #0.5;
        if (watching) begin
            checks++;
            for (int bit_index = 0; bit_index < 24; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (!unknown[bit_index])
                        $display("  %s first: output bit %0d unknown at %0.3f ns", name, bit_index, $realtime);
                    unknown[bit_index] = 1'b1;
                end
        end
    end

    function automatic int unknown_count;
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 24; bit_index++) count += unknown[bit_index];
        return count;
    endfunction

    task automatic enter(input bit from_reset);
        if (from_reset) rst_n = 1'b0;
        else            pd = 1'b1;
    endtask

    task automatic leave(input bit from_reset);
        if (from_reset) rst_n = 1'b1;
        else            pd = 1'b0;
    endtask

    // Run from the release through WAKE into RUN, with one line blanking
    task automatic run_awake;
        repeat (95) begin
            @(posedge clk);
            #7 code = 10'($random);
        end
        line_sync = 1'b1;
        repeat (6) @(posedge clk);
        #11 line_sync = 1'b0;
        repeat (10) begin
            @(posedge clk);
            #7 code = 10'($random);
        end
    endtask

    initial begin
        if (RESET_FIRST) name = "rst_n";
        else             name = "pd";
        unknown = '0;
        watching = 1'b0;
        checks = 0;
        rst_n = 1'bx;
        pd = 1'bx;
        line_sync = 1'bx;
        code = 'x;

        // enter from one pin while the other is still unknown, then the other
        #(RESET_FIRST ? 110.0 : 130.0);
        enter(RESET_FIRST);
        #0.01 watching = 1'b1;
        #(6 * PERIOD + 3.3);
        enter(!RESET_FIRST);
        #(6 * PERIOD + 7.1);
        leave(RESET_FIRST);

        // wake with known inputs
        #(4 * PERIOD);
        line_sync = 1'b0;
        code = '0;
        #(2 * PERIOD + 13.9);
        leave(!RESET_FIRST);
        run_awake();

        // enter again in the other order, then wake again
        #(3.7);
        enter(!RESET_FIRST);
        #(3 * PERIOD + 1.9);
        enter(RESET_FIRST);
        #(4 * PERIOD);
        leave(!RESET_FIRST);
        #(3 * PERIOD + 21.2);
        leave(RESET_FIRST);
        run_awake();
    end

endmodule

module sulca_reset_tb;

    logic clk;
    int   unknown_outputs;

    sulca_reset_case #(.RESET_FIRST(1'b1)) reset_first (.clk(clk));
    sulca_reset_case #(.RESET_FIRST(1'b0)) pd_first (.clk(clk));

    // Clock unknown at power-up, then 20 MHz
    initial begin
        clk = 1'bx;
        #250;
        forever begin
            clk = 1'b0;
            #25;
            clk = 1'b1;
            #25;
        end
    end

    initial begin
`ifdef KIT_CELLS
        $display("reset test on the kit-cell netlist");
`else
        $display("reset test on the RTL");
`endif
        #15000;
        if (reset_first.checks == 0 || pd_first.checks == 0)
            $fatal(1, "reset test: outputs were never checked");
        $display("  rst_n first: %0d unknown output bits in %0d checks", reset_first.unknown_count(), reset_first.checks);
        $display("  pd first: %0d unknown output bits in %0d checks", pd_first.unknown_count(), pd_first.checks);
        unknown_outputs = reset_first.unknown_count() + pd_first.unknown_count();
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish_and_return((unknown_outputs > 255) ? 255 : unknown_outputs);
    end

endmodule

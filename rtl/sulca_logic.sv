// SULCA logic
`timescale 1ns / 1ps

module sulca_logic #(
    parameter int WAKE_CYCLES = 80
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        line_sync,
    input  logic [9:0]  code,
    output logic [14:0] therm,
    output logic [2:0]  mid,
    output logic [2:0]  lsb,
    output logic        arst,
    output logic        aen,
    output logic        ready
);

    typedef enum logic [2:0] {
        SLEEP,
        WAKE,
        OPEN,
        RUN,
        BLANK,
        LINE
    } state_t;

    logic        sleep_n;
    logic        gclk;
    logic [1:0]  wake_sync;
    logic [1:0]  line_sync_q;
    logic        line_active;
    logic        awake;
    logic [3:0]  code_high;
    logic [9:0]  code_q;
    logic [6:0]  count;
    state_t      state, state_next;
    logic        arst_next, aen_next, blank_next;
    logic [14:0] therm_next;

    // Gate the clock in power-down
    assign sleep_n = rst_n & ~pd;

    sulca_clock_gate clock_gate (
        .clk    (clk),
        .enable (sleep_n),
        .gclk   (gclk)
    );

    // Synchronise the wake-up and the line sync
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) begin
            wake_sync   <= 2'b00;
            line_sync_q <= 2'b00;
        end else begin
            wake_sync   <= {wake_sync[0], 1'b1};
            line_sync_q <= {line_sync_q[0], line_sync};
        end
    end

    assign awake       = wake_sync[1];
    assign line_active = line_sync_q[1];

    // Register the input code
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) code_q <= '0;
        else          code_q <= code;
    end

    assign code_high = code_q[9:6];

    // Sequence the array
    always_comb begin
        state_next = state;
        arst_next  = arst;
        aen_next   = aen;
        blank_next = ~ready;

        case (state)
            SLEEP: begin
                if (awake) begin
                    state_next = WAKE;
                    aen_next   = 1'b1;
                end
            end
            WAKE: begin
                if (count == 7'(WAKE_CYCLES - 1)) begin
                    state_next = OPEN;
                    arst_next  = 1'b0;
                end
            end
            OPEN: begin
                state_next = RUN;
                blank_next = 1'b0;
            end
            RUN: begin
                if (line_active) begin
                    state_next = BLANK;
                    blank_next = 1'b1;
                end
            end
            BLANK: begin
                state_next = LINE;
                arst_next  = 1'b1;
            end
            LINE: begin
                if (!line_active) begin
                    state_next = OPEN;
                    arst_next  = 1'b0;
                end
            end
            default: begin
                state_next = SLEEP;
                arst_next  = 1'b1;
                aen_next   = 1'b0;
                blank_next = 1'b1;
            end
        endcase
    end

    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) begin
            state <= SLEEP;
            count <= '0;
            arst  <= 1'b1;
            aen   <= 1'b0;
        end else begin
            state <= state_next;
            arst  <= arst_next;
            aen   <= aen_next;
            if (state == WAKE) count <= count + 7'd1;
            else               count <= '0;
        end
    end

    // Decode the thermometer segment
    always_comb begin
        for (int unit = 0; unit < 15; unit++)
            therm_next[unit] = (code_high > 4'(unit));
    end

    // Register the array code
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) begin
            therm <= '0;
            mid   <= '0;
            lsb   <= '0;
            ready <= 1'b0;
        end else if (blank_next) begin
            therm <= '0;
            mid   <= '0;
            lsb   <= '0;
            ready <= 1'b0;
        end else begin
            therm <= therm_next;
            mid   <= code_q[5:3];
            lsb   <= code_q[2:0];
            ready <= 1'b1;
        end
    end

endmodule

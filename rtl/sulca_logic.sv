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

    // Sequencer states
    // The low three bits are aen, arst and ready, so those outputs come straight from flops.
    // The top bit tells line blanking from wake-up.
    typedef enum logic [3:0] {
        SLEEP = 4'b0010,
        WAKE  = 4'b0011,
        OPEN  = 4'b0001,
        RUN   = 4'b0101,
        BLANK = 4'b1001,
        LINE  = 4'b1011
    } state_t;

    logic        sleep_n;
    wire         clk_run;
    wire         gclk;
    logic [1:0]  wake_sync;
    logic [1:0]  line_sync_q;
    logic        awake;
    logic        line_active;
    logic [9:0]  code_q;
    logic [3:0]  code_high;
    logic [14:0] therm_next;
    logic [6:0]  count;
    (* fsm_encoding = "none" *) state_t state;
    state_t      state_next;

    assign sleep_n = rst_n & ~pd;

    // Gate the clock
    // The gate opens on the falling edge after awake rises, so gclk starts on the third
    // rising edge after the release and the sequencer sees awake on its first edge.
    sulca_clock_gate clock_gate (
        .clk     (clk),
        .sleep   (~sleep_n),
        .enable  (awake),
        .clk_run (clk_run),
        .gclk    (gclk)
    );

    // Synchronise the release on the running clock
    always_ff @(posedge clk_run or negedge sleep_n) begin
        if (!sleep_n) wake_sync <= 2'b00;
        else          wake_sync <= {wake_sync[0], 1'b1};
    end

    assign awake = wake_sync[1];

    // Synchronise the line sync
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) line_sync_q <= 2'b00;
        else          line_sync_q <= {line_sync_q[0], line_sync};
    end

    assign line_active = line_sync_q[1];

    // Register the input code
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) code_q <= '0;
        else          code_q <= code;
    end

    // Sequence the array
    always_comb begin
        state_next = state;
        case (state)
            SLEEP:   if (awake) state_next = WAKE;
            WAKE:    if (count == 7'(WAKE_CYCLES - 1)) state_next = OPEN;
            OPEN:    state_next = RUN;
            RUN:     if (line_active) state_next = BLANK;
            BLANK:   state_next = LINE;
            LINE:    if (!line_active) state_next = OPEN;
            default: state_next = SLEEP;
        endcase
    end

    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) begin
            state <= SLEEP;
            count <= '0;
        end else begin
            state <= state_next;
            if (state == WAKE) count <= count + 7'd1;
            else               count <= '0;
        end
    end

    assign aen   = state[0];
    assign arst  = state[1];
    assign ready = state[2];

    // Decode the thermometer segment
    assign code_high = code_q[9:6];

    always_comb begin
        for (int unit = 0; unit < 15; unit++)
            therm_next[unit] = (code_high > 4'(unit));
    end

    // Register the array code, zero outside RUN
    always_ff @(posedge gclk or negedge sleep_n) begin
        if (!sleep_n) begin
            therm <= '0;
            mid   <= '0;
            lsb   <= '0;
        end else if (state_next == RUN) begin
            therm <= therm_next;
            mid   <= code_q[5:3];
            lsb   <= code_q[2:0];
        end else begin
            therm <= '0;
            mid   <= '0;
            lsb   <= '0;
        end
    end

endmodule

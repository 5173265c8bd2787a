// SULCA logic testbench
`timescale 1ns / 1ps

module sulca_logic_tb;

    localparam int      SEED        = 1611;
    localparam int      EPISODES    = 24;
    localparam realtime PERIOD      = 50.0;
    localparam realtime FIRST_EDGE  = 25.0;
    localparam int      WAKE_CYCLES = 80;
    localparam int      MAX_EDGES   = 1 << 15;
    localparam int      MAX_REPORTS = 40;

    // An asynchronous edge this close to a clock edge may be taken on either side of it.
    localparam realtime WINDOW = 0.3;

    // Settled level, sampled 2 ns before the next edge
    // The model at its defaults stays within 0.17 mV of this line 48 ns after a full-scale
    // step, so half an LSB leaves margin and still catches a wrong bit.
    localparam real BOTTOM    = 0.2;
    localparam real LSB       = 0.6 / 1024.0;
    localparam real TOLERANCE = 0.5 * LSB;

    // Phases of an asynchronous edge against the clock edge it aims at
    typedef enum int {ANYWHERE, SETUP, COINCIDENT, HOLD} phase_t;

    logic        clk;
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
    real         level;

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

    sulca_model model (
        .therm (therm),
        .mid   (mid),
        .lsb   (lsb),
        .arst  (arst),
        .aen   (aen),
        .out   (level)
    );

    integer seed;
    int     failures;
    int     pending;
    int     abandoned;
    bit     asleep;
    int     sleeps;
    int     edges;
    int     sampled;

    // Outputs after each clock edge
    bit s_aen   [MAX_EDGES];
    bit s_arst  [MAX_EDGES];
    bit s_ready [MAX_EDGES];
    int s_array [MAX_EDGES];
    int s_code  [MAX_EDGES];
    int s_sleeps [MAX_EDGES];

    // Output changes that some stimulus accounts for, by edge
    bit allow_aen_rise   [MAX_EDGES];
    bit allow_arst_rise  [MAX_EDGES];
    bit allow_arst_fall  [MAX_EDGES];
    bit allow_ready_rise [MAX_EDGES];
    bit allow_ready_fall [MAX_EDGES];

    // Coverage of the stimulus
    int releases [4];
    int line_edges [4];
    int wakes_checked;
    int lines_checked;
    int shortest_lines;
    int lines_in_wake;
    int wake_aborts;
    int levels_checked;

    // Count and report one failure
    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS) $display("FAIL at %0.3f ns: %s", $realtime, message);
        if (failures == MAX_REPORTS) $display("further failures are counted, not reported");
    endtask

    function automatic int random_range(input int low, input int high);
        int span;
        span = high - low + 1;
        return low + ($unsigned($random(seed)) % span);
    endfunction

    function automatic realtime edge_time(input int index);
        return FIRST_EDGE + index * PERIOD;
    endfunction

    // Index of the first clock edge strictly after a time
    function automatic int edge_after(input realtime moment);
        int index;
        if (moment < FIRST_EDGE) return 0;
        index = int'($floor((moment - FIRST_EDGE) / PERIOD)) + 1;
        while (edge_time(index - 1) > moment) index--;
        while (edge_time(index) <= moment) index++;
        return index;
    endfunction

    // First and last edge that can take an asynchronous edge into a synchroniser
    task automatic sync_edges(input realtime moment, output int first, output int last);
        int index;
        index = edge_after(moment);
        first = index;
        last  = index;
        if (edge_time(index) - moment < WINDOW) last = index + 1;
        if (index > 0 && moment - edge_time(index - 1) < WINDOW) first = index - 1;
    endtask

    // Time of an asynchronous edge aimed at a clock edge
    function automatic realtime aim(input int index, input phase_t phase);
        case (phase)
            SETUP:      return edge_time(index) - 0.001 * random_range(1, 299);
            COINCIDENT: return edge_time(index);
            HOLD:       return edge_time(index) + 0.001 * random_range(1, 299);
            default:    return edge_time(index) - 0.001 * random_range(500, 49500);
        endcase
    endfunction

    function automatic phase_t pick_phase;
        int draw;
        draw = random_range(0, 19);
        if (draw < 8)  return ANYWHERE;
        if (draw < 14) return SETUP;
        if (draw < 17) return COINCIDENT;
        return HOLD;
    endfunction

    function automatic int pick_code;
        case (random_range(0, 9))
            0:       return 0;
            1:       return 1023;
            2:       return 511 + random_range(0, 1);
            3:       return 1 << random_range(0, 9);
            4:       return 64 * random_range(0, 15) + random_range(0, 1) * 63;
            default: return random_range(0, 1023);
        endcase
    endfunction

    // Array code on the decoded pins, or -1 for a broken thermometer
    function automatic int array_code;
        int units;
        units = 0;
        for (int unit = 0; unit < 15; unit++) units += therm[unit];
        if (therm != 15'((1 << units) - 1)) return -1;
        return 64 * units + 8 * mid + lsb;
    endfunction

    // Reduce with XOR, which gives x for any unknown bit
    function automatic bit outputs_known;
        return (^{therm, mid, lsb, arst, aen, ready}) !== 1'bx;
    endfunction

    // True when sleep was not entered between two edges
    function automatic bit awake_throughout(input int first, input int last, input int expected);
        for (int index = first; index <= last; index++)
            if (s_sleeps[index] != expected) return 1'b0;
        return 1'b1;
    endfunction

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    // Clock at 20 MHz, rising at 25 ns + k x 50 ns
    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Track sleep, from either pin
    always @(pd or rst_n) begin
        bit now_asleep;
        now_asleep = (pd !== 1'b0) || (rst_n !== 1'b1);
        if (now_asleep && !asleep) begin
            asleep = 1'b1;
            sleeps++;
            fork
                check_sleep_entry();
            join_none
        end else if (!now_asleep && asleep) begin
            asleep = 1'b0;
            fork
                check_wake($realtime, sleeps);
            join_none
        end
    end

    // The array resets as soon as sleep is asserted
    task automatic check_sleep_entry;
        #0.01;
        if (!outputs_known())
            fail("outputs unknown just after sleep was asserted");
        else if (aen || !arst || ready || array_code() != 0)
            fail($sformatf("not in reset just after sleep was asserted: aen %b arst %b ready %b code %0d",
                           aen, arst, ready, array_code()));
    endtask

    // Sample the outputs 1 ns after each edge, and the level 2 ns before the next
    always @(posedge clk) begin
        int index;
        index = edges;
        edges++;
        s_code[index] = code;
        #1;
        sample(index);
        sampled = index;
        #(PERIOD - 3.0);
        check_level(index);
    end

    task automatic sample(input int index);
        int value;
        value = array_code();
        s_aen[index]   = aen;
        s_arst[index]  = arst;
        s_ready[index] = ready;
        s_array[index] = value;
        s_sleeps[index] = sleeps;

        if (!outputs_known()) begin
            fail($sformatf("outputs unknown after edge %0d", index));
            return;
        end

        if (asleep && (aen || !arst || ready || value != 0))
            fail($sformatf("not in reset while asleep at edge %0d", index));

        // reset and code never overlap
        if (arst && (therm != 0 || mid != 0 || lsb != 0))
            fail($sformatf("array reset closed on code %0d at edge %0d", value, index));

        // ready means the array holds the code sampled one edge before
        if (value < 0)
            fail($sformatf("thermometer %b is broken at edge %0d", therm, index));
        else if (ready) begin
            if (!aen || arst)
                fail($sformatf("ready with aen %b and arst %b at edge %0d", aen, arst, index));
            if (index > 0 && value != s_code[index - 1])
                fail($sformatf("array holds %0d, expected code %0d from edge %0d", value, s_code[index - 1], index - 1));
        end else if (value != 0)
            fail($sformatf("array holds %0d while ready is low at edge %0d", value, index));

        // every change of aen, arst and ready is accounted for
        if (index > 0 && !asleep && s_sleeps[index - 1] == sleeps) begin
            if (!s_aen[index - 1] && aen && !allow_aen_rise[index])
                fail($sformatf("aen rose at edge %0d with no release before it", index));
            if (s_aen[index - 1] && !aen)
                fail($sformatf("aen fell at edge %0d while awake", index));
            if (!s_arst[index - 1] && arst && !allow_arst_rise[index])
                fail($sformatf("array reset closed at edge %0d with no line_sync before it", index));
            if (s_arst[index - 1] && !arst && !allow_arst_fall[index])
                fail($sformatf("array reset opened at edge %0d out of sequence", index));
            if (!s_ready[index - 1] && ready && !allow_ready_rise[index])
                fail($sformatf("ready rose at edge %0d out of sequence", index));
            if (s_ready[index - 1] && !ready && !allow_ready_fall[index])
                fail($sformatf("ready fell at edge %0d with no line_sync before it", index));
        end
    endtask

    // Output level through the model
    task automatic check_level(input int index);
        real expected;
        if (!aen) begin
            if (level != 0.0) fail($sformatf("output %.6f V while aen is low", level));
            return;
        end
        if (asleep || sleeps != s_sleeps[index] || !s_ready[index] || !ready) return;
        expected = BOTTOM + s_array[index] * LSB;
        levels_checked++;
        if (level - expected > TOLERANCE || expected - level > TOLERANCE)
            fail($sformatf("output %.6f V for code %0d, expected %.6f V within %.3f mV",
                           level, s_array[index], expected, 1.0e3 * TOLERANCE));
    endtask

    // Wake-up: aen three edges after the release, reset open 80 cycles later, code one after
    task automatic check_wake(input realtime release_time, input int sleeps_before);
        int first, last, rise;
        sync_edges(release_time, first, last);
        for (int index = first; index <= last; index++) begin
            allow_aen_rise[index + 2] = 1'b1;
            allow_arst_fall[index + 2 + WAKE_CYCLES] = 1'b1;
            allow_ready_rise[index + 3 + WAKE_CYCLES] = 1'b1;
        end
        pending++;
        wait (sampled >= last + 3 + WAKE_CYCLES);
        if (!awake_throughout(first - 1, last + 3 + WAKE_CYCLES, sleeps_before)) begin
            abandoned++;
            pending--;
            return;
        end

        rise = -1;
        for (int index = first + 2; index <= last + 2; index++)
            if (!s_aen[index - 1] && s_aen[index]) rise = index;
        if (rise < 0) begin
            fail($sformatf("aen did not rise 3 edges after the release at %0.3f ns", release_time));
        end else begin
            for (int index = rise; index < rise + WAKE_CYCLES; index++)
                if (!s_arst[index] || !s_aen[index]) begin
                    fail($sformatf("WAKE broken at cycle %0d: aen %b arst %b", index - rise, s_aen[index], s_arst[index]));
                    break;
                end
            if (s_arst[rise + WAKE_CYCLES])
                fail($sformatf("array reset still closed after %0d cycles of WAKE", WAKE_CYCLES));
            if (s_ready[rise + WAKE_CYCLES])
                fail("ready rose together with the reset opening");
            if (!s_ready[rise + WAKE_CYCLES + 1])
                fail("ready did not rise one cycle after the reset opened");
            wakes_checked++;
            $display("  wake from %0.3f ns: aen after %0d edges, reset open %0d cycles later",
                     release_time, rise - edge_after(release_time) + 1, WAKE_CYCLES);
        end
        pending--;
    endtask

    // Line blanking: code 0 three edges after line_sync rises, reset one edge later,
    // reset open three edges after it falls, code one edge after that
    task automatic check_line(input realtime rise, input realtime fall, input int sleeps_before);
        int rise_first, rise_last, fall_first, fall_last, blank, open;
        sync_edges(rise, rise_first, rise_last);
        sync_edges(fall, fall_first, fall_last);
        for (int index = rise_first; index <= rise_last; index++) begin
            allow_ready_fall[index + 2] = 1'b1;
            allow_arst_rise[index + 3] = 1'b1;
        end
        for (int index = fall_first; index <= fall_last; index++) begin
            allow_arst_fall[index + 2] = 1'b1;
            allow_ready_rise[index + 3] = 1'b1;
        end
        pending++;
        wait (sampled >= fall_last + 3);
        if (!awake_throughout(rise_first - 1, fall_last + 3, sleeps_before)) begin
            abandoned++;
            pending--;
            return;
        end

        if (!s_ready[rise_first - 1]) begin
            fail($sformatf("line_sync at %0.3f ns did not find the array running", rise));
            pending--;
            return;
        end

        blank = -1;
        for (int index = rise_first; index <= rise_last + 2; index++)
            if (s_ready[index - 1] && !s_ready[index]) blank = index;
        if (blank < rise_first + 2) begin
            if (blank < 0)
                fail($sformatf("code 0 not taken 3 edges after line_sync rose at %0.3f ns", rise));
            else
                fail($sformatf("code 0 taken %0d edges after line_sync rose at %0.3f ns, before its synchroniser",
                               blank - edge_after(rise) + 1, rise));
            pending--;
            return;
        end
        if (s_array[blank] != 0) fail("array code not 0 at the blanking edge");
        if (s_arst[blank]) fail("array reset closed together with code 0");
        if (!s_arst[blank + 1]) fail("array reset not closed one edge after code 0");

        open = -1;
        for (int index = fall_first + 2; index <= fall_last + 2; index++)
            if (s_arst[index - 1] && !s_arst[index]) open = index;
        if (open < 0) begin
            fail($sformatf("array reset did not open 3 edges after line_sync fell at %0.3f ns", fall));
            pending--;
            return;
        end
        for (int index = blank + 1; index < open; index++)
            if (!s_arst[index]) begin
                fail($sformatf("array reset opened early, at edge %0d", index));
                break;
            end
        if (s_ready[open]) fail("code returned together with the reset opening");
        if (!s_ready[open + 1]) fail("code did not return one edge after the reset opened");

        lines_checked++;
        $display("  line_sync of %0.3f cycles: reset closed for %0d cycles",
                 (fall - rise) / PERIOD, open - blank - 1);
        pending--;
    endtask

    // Drive the code bus at a random point of each cycle, clear of both clock edges' windows
    always @(posedge clk) begin
        #(0.001 * random_range(2000, 45000));
        if (random_range(0, 3) != 0) code = 10'(pick_code());
    end

    // Put the macro to sleep from pd, rst_n or both
    task automatic enter_sleep(input realtime moment);
        wait_until(moment);
        case (random_range(0, 2))
            0: pd = 1'b1;
            1: rst_n = 1'b0;
            default: begin
                pd = 1'b1;
                #(0.001 * random_range(1, 80000));
                rst_n = 1'b0;
            end
        endcase
    endtask

    // Release sleep, the last pin at a chosen phase
    task automatic release_sleep(input realtime moment);
        if (pd && !rst_n) begin
            if (random_range(0, 1) != 0) begin
                wait_until(moment - PERIOD * random_range(1, 3) - 0.001 * random_range(0, 49000));
                pd = 1'b0;
                wait_until(moment);
                rst_n = 1'b1;
            end else begin
                wait_until(moment - PERIOD * random_range(1, 3) - 0.001 * random_range(0, 49000));
                rst_n = 1'b1;
                wait_until(moment);
                pd = 1'b0;
            end
        end else begin
            wait_until(moment);
            pd = 1'b0;
            rst_n = 1'b1;
        end
    endtask

    // One line_sync pulse of at least four cycles
    task automatic line_pulse(input int start_edge, input bit shortest, output realtime rise, output realtime fall);
        phase_t rise_phase, fall_phase;
        rise_phase = pick_phase();
        rise = aim(start_edge, rise_phase);
        if (shortest) begin
            fall_phase = rise_phase;
            fall = rise + 4 * PERIOD;
        end else begin
            fall_phase = pick_phase();
            fall = aim(start_edge + random_range(4, 12), fall_phase);
            if (fall - rise < 4 * PERIOD) fall += PERIOD;
        end
        line_edges[rise_phase]++;
        line_edges[fall_phase]++;
    endtask

    task automatic run_episode(input int episode);
        realtime release_time, rise, fall;
        phase_t phase;
        int release_edge, start_edge, lines, ready_edge;
        bit shortest;

        // asleep, line_sync toggling now and then
        if (random_range(0, 2) == 0) begin
            wait_edges(1);
            #(0.001 * random_range(1000, 40000));
            line_sync = 1'b1;
            wait_edges(random_range(1, 4));
            line_sync = 1'b0;
        end
        wait_edges(random_range(2, 8));

        // release
        phase = pick_phase();
        release_edge = edges + random_range(4, 6);
        release_time = aim(release_edge, phase);
        releases[phase]++;
        $display("episode %0d of %0d: release at %0.3f ns, %s", episode, EPISODES, release_time, phase.name());
        release_sleep(release_time);

        // now and then a line_sync inside WAKE, or sleep again before it ends
        case (random_range(0, 9))
            0: begin
                wake_aborts++;
                enter_sleep(aim(edges + random_range(5, 75), pick_phase()));
                $display("  sleep again inside WAKE");
                return;
            end
            1, 2, 3, 4: begin
                rise = aim(edges + random_range(6, 30), pick_phase());
                fall = rise + PERIOD * random_range(4, 36) + 0.001 * random_range(0, 49000);
                wait_until(rise);
                line_sync = 1'b1;
                wait_until(fall);
                line_sync = 1'b0;
                lines_in_wake++;
                $display("  line_sync inside WAKE, %0.3f cycles", (fall - rise) / PERIOD);
            end
            default: ;
        endcase

        // running
        ready_edge = release_edge + WAKE_CYCLES + 6;
        while (ready !== 1'b1 && edges < ready_edge) wait_edges(1);
        if (ready !== 1'b1) begin
            fail($sformatf("ready never rose after the release at %0.3f ns", release_time));
            enter_sleep($realtime + 0.001 * random_range(1000, 49000));
            return;
        end

        lines = random_range(2, 4);
        for (int line = 0; line < lines; line++) begin
            wait_edges(random_range(6, 24));
            start_edge = edges + 1;
            shortest = (random_range(0, 2) == 0);
            line_pulse(start_edge, shortest, rise, fall);
            if (shortest) shortest_lines++;
            wait_until(rise);
            line_sync = 1'b1;
            fork
                check_line(rise, fall, sleeps);
            join_none

            // now and then sleep while the array is held in reset
            if (random_range(0, 11) == 0) begin
                enter_sleep(rise + PERIOD * random_range(4, 5));
                line_sync = 1'b0;
                $display("  sleep during line blanking");
                return;
            end
            wait_until(fall);
            line_sync = 1'b0;
            wait_edges(6);
        end

        wait_edges(random_range(3, 20));
        enter_sleep(aim(edges + 1, pick_phase()));
    endtask

    initial begin
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));
        $display("logic bench, seed %0d, %0d episodes", seed, EPISODES);
        failures = 0;
        pending = 0;
        sleeps = 0;
        edges = 0;
        sampled = -1;
        asleep = 1'b1;
        pd = 1'b1;
        rst_n = 1'b0;
        line_sync = 1'b0;
        code = '0;

        #(0.001 * random_range(40000, 90000));
        rst_n = 1'b1;
        for (int episode = 1; episode <= EPISODES; episode++) begin
            run_episode(episode);
            if (edges > MAX_EDGES - 200) begin
                fail("out of edge records");
                break;
            end
        end

        // last checks finish, then the stimulus must have reached every case
        wait_edges(WAKE_CYCLES + 10);
        if (pending != 0) fail($sformatf("%0d checks never finished", pending));
        if (releases[ANYWHERE] == 0 || releases[SETUP] == 0 || releases[COINCIDENT] == 0 || releases[HOLD] == 0)
            fail("releases did not cover every phase");
        if (line_edges[ANYWHERE] == 0 || line_edges[SETUP] == 0 || line_edges[COINCIDENT] == 0 || line_edges[HOLD] == 0)
            fail("line_sync edges did not cover every phase");
        if (wakes_checked == 0 || lines_checked == 0 || shortest_lines == 0 || lines_in_wake == 0 || wake_aborts == 0)
            fail("a sequence was never checked");
        if (levels_checked < 100) fail($sformatf("only %0d output levels checked", levels_checked));

        $display("checked: %0d wake-ups, %0d line blankings (%0d of four cycles), %0d line_sync pulses inside WAKE, %0d output levels",
                 wakes_checked, lines_checked, shortest_lines, lines_in_wake, levels_checked);
        $display("sequences cut short by sleep: %0d", abandoned);
        $display("failures = %0d", failures);
        $finish_and_return((failures > 255) ? 255 : failures);
    end

endmodule

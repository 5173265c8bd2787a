// SULCA real-number model
`timescale 1ns / 1ps

module sulca_model #(
    // design values: the array and buffers from the typical block runs, VREF = 0.600 V / g
    // and VBOT + pedestal = 200 mV
    parameter real CAP_UNIT      = 97.55e-15,
    parameter real CAP_ATT1      = 113.48e-15,
    parameter real CAP_ATT2      = 113.62e-15,
    parameter real CAP_CROSS     = 0.109e-15,
    parameter real CAP_TOP       = 53.84e-15,
    parameter real CAP_VA1       = 12.0e-15,
    parameter real CAP_VA2       = 120.7e-15,
    parameter real CAP_PLATE     = 22.0e-15,
    // reference buffer and VBOT tap
    parameter real VREF          = 0.6214,
    parameter real VBOT_TAP      = 0.325,
    parameter real PEDESTAL      = -1.96e-3,
    parameter real REF_DIP       = 19.4e9,
    parameter real REF_TAU       = 2.84e-9,
    parameter real REF_WAKE_TAU  = 0.35e-6,
    // output buffer
    parameter real BUF_GAIN      = 1.0,
    parameter real BUF_OFFSET    = 0.0,
    parameter real BUF_SLEW_RISE = 126.0e6,
    parameter real BUF_SLEW_FALL = 179.0e6,
    parameter real BUF_TAU       = 2.66e-9,
    parameter real TICK          = 0.1,
    parameter real TICK_SETTLE   = 0.5,
    parameter real TICK_TAIL     = 2.0
) (
    input  logic [14:0] therm,
    input  logic [2:0]  mid,
    input  logic [2:0]  lsb,
    input  logic        arst,
    input  logic        aen,
    output real         out
);

    localparam int BITS = 21;
    localparam int TABLE_SIZE = 128;
    localparam real RESOLUTION = 1.0e-9;
    localparam real SETTLE = 10.0e-3;
    localparam real TAIL = 100.0e-6;

    // Bits 0 to 14 are the thermometer units on vtop, 15 to 17 mid0 to mid2 on va1
    // and 18 to 20 lsb0 to lsb2 on va2.
    real cap_bit [BITS];
    real cap_plate [BITS];
    int  node_of [BITS];
    real cap_att1, cap_att2, cap_cross, cap_top, cap_va1, cap_va2;
    real vref_level, vbot_tap, pedestal, ref_dip, ref_tau, ref_wake_tau;
    real buf_gain, buf_offset, buf_slew_rise, buf_slew_fall, buf_tau;
    real table_in [TABLE_SIZE];
    real table_out [TABLE_SIZE];
    int  table_points;

    // network solution
    real matrix [3][3];
    real response [3][3];
    real weight [BITS];
    real weight_on, weight_held;

    // state
    logic [BITS-1:0] on_now;
    logic awake, resetting;
    real vref_held, vtop_held;
    real vref_settle, dip, vref_now, vbot_now, vtop_now, target, level;
    real last_time, tick;
    real decay_ref, decay_wake, decay_buf;
    int  table_index;
    logic moving, started;

    // Set the design values
    task automatic defaults;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (bit_index < 15) begin
                cap_bit[bit_index] = CAP_UNIT;
                node_of[bit_index] = 0;
            end else if (bit_index < 18) begin
                cap_bit[bit_index] = CAP_UNIT * real'(1 << (bit_index - 15));
                node_of[bit_index] = 1;
            end else begin
                cap_bit[bit_index] = CAP_UNIT * real'(1 << (bit_index - 18));
                node_of[bit_index] = 2;
            end
            cap_plate[bit_index] = CAP_PLATE * cap_bit[bit_index] / CAP_UNIT;
        end
        cap_att1 = CAP_ATT1;
        cap_att2 = CAP_ATT2;
        cap_cross = CAP_CROSS;
        cap_top = CAP_TOP;
        cap_va1 = CAP_VA1;
        cap_va2 = CAP_VA2;
        vref_level = VREF;
        vbot_tap = VBOT_TAP;
        pedestal = PEDESTAL;
        ref_dip = REF_DIP;
        ref_tau = REF_TAU;
        ref_wake_tau = REF_WAKE_TAU;
        buf_gain = BUF_GAIN;
        buf_offset = BUF_OFFSET;
        buf_slew_rise = BUF_SLEW_RISE;
        buf_slew_fall = BUF_SLEW_FALL;
        buf_tau = BUF_TAU;
        table_points = 0;
    endtask

    function automatic string bit_name(input int bit_index);
        if (bit_index < 15) return $sformatf("therm%0d", bit_index);
        if (bit_index < 18) return $sformatf("mid%0d", bit_index - 15);
        return $sformatf("lsb%0d", bit_index - 18);
    endfunction

    // Set one named parameter; returns 0 for an unknown name
    function automatic bit assign_parameter(input string name, input real value);
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (name == $sformatf("cap_%s", bit_name(bit_index))) begin
                cap_bit[bit_index] = value;
                return 1'b1;
            end
            if (name == $sformatf("plate_%s", bit_name(bit_index))) begin
                cap_plate[bit_index] = value;
                return 1'b1;
            end
        end
        for (int point = 0; point < TABLE_SIZE; point++) begin
            if (name == $sformatf("buf_in%0d", point)) begin
                table_in[point] = value;
                return 1'b1;
            end
            if (name == $sformatf("buf_out%0d", point)) begin
                table_out[point] = value;
                return 1'b1;
            end
        end
        if (name == "cap_att1") cap_att1 = value;
        else if (name == "cap_att2") cap_att2 = value;
        else if (name == "cap_cross") cap_cross = value;
        else if (name == "cap_top") cap_top = value;
        else if (name == "cap_va1") cap_va1 = value;
        else if (name == "cap_va2") cap_va2 = value;
        else if (name == "vref") vref_level = value;
        else if (name == "vbot_tap") vbot_tap = value;
        else if (name == "pedestal") pedestal = value;
        else if (name == "ref_dip") ref_dip = value;
        else if (name == "ref_tau") ref_tau = value;
        else if (name == "ref_wake_tau") ref_wake_tau = value;
        else if (name == "buf_gain") buf_gain = value;
        else if (name == "buf_offset") buf_offset = value;
        else if (name == "buf_slew_rise") buf_slew_rise = value;
        else if (name == "buf_slew_fall") buf_slew_fall = value;
        else if (name == "buf_tau") buf_tau = value;
        else if (name == "buf_points") table_points = int'(value);
        else return 1'b0;
        return 1'b1;
    endfunction

    // Read the parameter file named by +sulca_params
    task automatic load_parameters;
        string path, name, line, extra;
        real value;
        int handle, count, row;
        if (!$value$plusargs("sulca_params=%s", path)) return;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "sulca_model: cannot open parameter file %s", path);
        row = 0;
        while ($fgets(line, handle) != 0) begin
            row++;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2) $fatal(1, "sulca_model: %s line %0d is not 'name value': %s", path, row, count == 3 ? extra : line);
            if (!assign_parameter(name, value)) $fatal(1, "sulca_model: %s line %0d names no parameter: %s", path, row, name);
        end
        $fclose(handle);
        if (table_points == 1 || table_points > TABLE_SIZE)
            $fatal(1, "sulca_model: buffer table of %0d points", table_points);
        for (int point = 1; point < table_points; point++)
            if (table_in[point] <= table_in[point - 1])
                $fatal(1, "sulca_model: buffer table inputs do not rise at point %0d", point);
        if (ref_tau <= 0.0 || buf_tau <= 0.0 || ref_wake_tau <= 0.0 || buf_slew_rise <= 0.0 || buf_slew_fall <= 0.0)
            $fatal(1, "sulca_model: time constants and slew rates must be positive");
        $display("sulca_model: parameters from %s", path);
    endtask

    // Solve the attenuation network
    // Charge on vtop, va1 and va2 is conserved while the reset is open, so C v = q with
    // the capacitance matrix below. response is its inverse, and a plate step of dV on
    // bit i moves vtop by cap_bit[i] * response[0][node] * dV. cap_cross is the wiring
    // from vtop to va2, and cap_va2 holds the termination unit.
    task automatic solve_network;
        real top_total, va1_total, va2_total, determinant;
        top_total = cap_top + cap_att1 + cap_cross;
        va1_total = cap_va1 + cap_att1 + cap_att2;
        va2_total = cap_va2 + cap_att2 + cap_cross;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            case (node_of[bit_index])
                0: top_total += cap_bit[bit_index];
                1: va1_total += cap_bit[bit_index];
                default: va2_total += cap_bit[bit_index];
            endcase
        end
        matrix[0][0] = top_total;
        matrix[0][1] = -cap_att1;
        matrix[0][2] = -cap_cross;
        matrix[1][0] = -cap_att1;
        matrix[1][1] = va1_total;
        matrix[1][2] = -cap_att2;
        matrix[2][0] = -cap_cross;
        matrix[2][1] = -cap_att2;
        matrix[2][2] = va2_total;
        determinant = matrix[0][0] * (matrix[1][1] * matrix[2][2] - matrix[1][2] * matrix[2][1])
                    - matrix[0][1] * (matrix[1][0] * matrix[2][2] - matrix[1][2] * matrix[2][0])
                    + matrix[0][2] * (matrix[1][0] * matrix[2][1] - matrix[1][1] * matrix[2][0]);
        if (determinant <= 0.0) $fatal(1, "sulca_model: capacitance matrix is singular");
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
                response[row][column] = cofactor(column, row) / determinant;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            weight[bit_index] = cap_bit[bit_index] * response[0][node_of[bit_index]];
    endtask

    function real cofactor(input int row, input int column);
        int rows [2], columns [2];
        int index;
        index = 0;
        for (int other = 0; other < 3; other++) if (other != row) begin rows[index] = other; index++; end
        index = 0;
        for (int other = 0; other < 3; other++) if (other != column) begin columns[index] = other; index++; end
        return (((row + column) % 2) != 0 ? -1.0 : 1.0)
             * (matrix[rows[0]][columns[0]] * matrix[rows[1]][columns[1]]
              - matrix[rows[0]][columns[1]] * matrix[rows[1]][columns[0]]);
    endfunction

    // Output buffer DC transfer
    // The table search starts from the last interval, because the input moves little between calls.
    function real buffer_dc(input real vin);
        int low;
        if (table_points < 2) return buf_gain * vin + buf_offset;
        low = table_index;
        while (low > 0 && vin < table_in[low]) low--;
        while (low < table_points - 2 && vin > table_in[low + 1]) low++;
        table_index = low;
        return table_out[low] + (table_out[low + 1] - table_out[low])
             * (vin - table_in[low]) / (table_in[low + 1] - table_in[low]);
    endfunction

    // Decay factor over an interval, cached for the regular tick
    function real decay(input real elapsed, input real constant, input real cached);
        if (elapsed > TICK - 1.0e-6 && elapsed < TICK + 1.0e-6) return cached;
        return $exp(-elapsed * 1.0e-9 / constant);
    endfunction

    // Sum the weights of a set of plates
    function real weight_of(input logic [BITS-1:0] plates);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (plates[bit_index]) sum += weight[bit_index];
        return sum;
    endfunction

    // Top plate from the held charge and the plates now on
    function real top_plate;
        if (resetting) return vbot_now;
        return vtop_held + weight_on * vref_now - weight_held * vref_held;
    endfunction

    // Charge that VREF supplies when the plates change
    // A plate switched onto VREF takes its whole new charge from it, and a plate that stays
    // on takes the change that the moving nodes above it cause.
    function automatic real reference_charge(input logic [BITS-1:0] was_on, input logic [BITS-1:0] now_on);
        real node_step [3];
        real charge;
        for (int node = 0; node < 3; node++) begin
            node_step[node] = 0.0;
            if (!resetting)
                for (int bit_index = 0; bit_index < BITS; bit_index++)
                    node_step[node] += response[node][node_of[bit_index]] * cap_bit[bit_index]
                                     * vref_now * (real'(now_on[bit_index]) - real'(was_on[bit_index]));
        end
        charge = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (!now_on[bit_index]) continue;
            if (!was_on[bit_index]) charge += (cap_plate[bit_index] + cap_bit[bit_index]) * vref_now;
            charge -= cap_bit[bit_index] * node_step[node_of[bit_index]];
        end
        return charge;
    endfunction

    // Move every state variable forward by elapsed nanoseconds
    // The buffer slews while its error exceeds slew rate times tau, and settles exponentially below that.
    task advance(input real elapsed);
        real gap, slew, limit, slewing, error;
        if (elapsed > 0.0) begin
            dip *= decay(elapsed, ref_tau, decay_ref);
            if (awake) vref_settle = vref_level - (vref_level - vref_settle) * decay(elapsed, ref_wake_tau, decay_wake);
        end
        vref_now = vref_settle - dip;
        vbot_now = vbot_tap * vref_settle;
        vtop_now = top_plate();
        target = buffer_dc(vtop_now);
        if (!awake) begin
            level = 0.0;
        end else if (elapsed > 0.0) begin
            gap = (target > level) ? target - level : level - target;
            slew = (target > level) ? buf_slew_rise : buf_slew_fall;
            limit = slew * buf_tau;
            slewing = (gap > limit) ? (gap - limit) / slew * 1.0e9 : 0.0;
            if (slewing >= elapsed) begin
                level += ((target > level) ? 1.0 : -1.0) * slew * elapsed * 1.0e-9;
            end else begin
                if (slewing > 0.0) level = target + ((target > level) ? -limit : limit);
                level = target - (target - level) * decay(elapsed - slewing, buf_tau, decay_buf);
            end
        end

        // tick finely while the output moves fast, then coarsely in the tail
        error = ((target > level) ? target - level : level - target) + ((dip > 0.0) ? dip : -dip)
              + vref_level - vref_settle;
        moving = awake && (error > RESOLUTION);
        tick = (error > SETTLE) ? TICK : (error > TAIL) ? TICK_SETTLE : TICK_TAIL;
        last_time = $realtime;
        out = level;
    endtask

    initial begin
        defaults();
        load_parameters();
        solve_network();
        decay_ref = $exp(-TICK * 1.0e-9 / ref_tau);
        decay_wake = $exp(-TICK * 1.0e-9 / ref_wake_tau);
        decay_buf = $exp(-TICK * 1.0e-9 / buf_tau);
        table_index = 0;
        tick = TICK;
        on_now = '0;
        weight_on = 0.0;
        weight_held = 0.0;
        resetting = 1'b1;
        awake = 1'b0;
        vref_held = 0.0;
        vtop_held = 0.0;
        vref_settle = 0.0;
        dip = 0.0;
        level = 0.0;
        last_time = 0.0;
        moving = 1'b0;
        out = 0.0;
        started = 1'b1;
        take_pins();
    end

    // Take the decoded pins
    // The state runs up to now on the pins as they were, and then takes the new ones. An
    // unknown pin counts as asleep, in reset or off.
    task take_pins;
        logic [BITS-1:0] pins, on_next;
        advance($realtime - last_time);

        // hold the top plate where the opening reset leaves it
        if (resetting && arst === 1'b0) begin
            weight_held = weight_on;
            vref_held = vref_now;
            vtop_held = vbot_now + pedestal;
        end
        resetting = (arst !== 1'b0);
        awake = (aen === 1'b1);
        if (!awake) begin
            vref_settle = 0.0;
            dip = 0.0;
        end

        pins = {lsb, mid, therm};
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            on_next[bit_index] = (pins[bit_index] === 1'b1);
        dip += ref_dip * reference_charge(on_now, on_next);
        on_now = on_next;
        weight_on = weight_of(on_now);
        advance(0.0);
    endtask

    always @(therm or mid or lsb or arst or aen)
        if (started) take_pins();

    // Step the analog state while it moves
    always begin
        wait (moving);
        /* verilator lint_off ZERODLY */
        #(tick);
        /* verilator lint_on ZERODLY */
        advance($realtime - last_time);
    end

endmodule

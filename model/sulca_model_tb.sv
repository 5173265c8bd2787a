// SULCA model replay bench
`timescale 1ns / 1ps

module sulca_model_tb;

    logic [14:0] therm;
    logic [2:0]  mid;
    logic [2:0]  lsb;
    logic        arst;
    logic        aen;
    real         out;

    sulca_model dut (
        .therm (therm),
        .mid   (mid),
        .lsb   (lsb),
        .arst  (arst),
        .aen   (aen),
        .out   (out)
    );

    // Replay the stimulus rows and write each sample
    // Rows are 'drive TIME_NS AEN ARST THERM MID LSB' with the pins as integers,
    // and 'sample TIME_NS', in rising time.
    initial begin
        string stimulus_path, samples_path, line, kind;
        int stimulus, samples, count, row, enable, reset, units, middle, low;
        real time_ns, previous;
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "sulca_model_tb: no +stimulus file");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "sulca_model_tb: no +samples file");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "sulca_model_tb: cannot open %s", stimulus_path);
        samples = $fopen(samples_path, "w");
        if (samples == 0) $fatal(1, "sulca_model_tb: cannot write %s", samples_path);

        therm = '0;
        mid = '0;
        lsb = '0;
        aen = 1'b0;
        arst = 1'b1;
        row = 0;
        previous = 0.0;
        while ($fgets(line, stimulus) != 0) begin
            row++;
            count = $sscanf(line, "%s %f %d %d %d %d %d", kind, time_ns, enable, reset, units, middle, low);
            if (count <= 0) continue;
            if (time_ns < previous) $fatal(1, "sulca_model_tb: %s row %0d goes back in time", stimulus_path, row);
            if (kind == "drive" && count == 7 && units >= 0 && units < (1 << 15)
                && middle >= 0 && middle < 8 && low >= 0 && low < 8) begin
                #(time_ns - $realtime);
                therm = 15'(units);
                mid = 3'(middle);
                lsb = 3'(low);
                aen = (enable != 0);
                arst = (reset != 0);
            end else if (kind == "sample" && count == 2) begin
                #(time_ns - $realtime);
                $fdisplay(samples, "%.6f %.9e", $realtime, out);
            end else begin
                $fatal(1, "sulca_model_tb: %s row %0d is garbled", stimulus_path, row);
            end
            previous = time_ns;
        end
        $fclose(stimulus);
        $fclose(samples);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module notalo_cal_tb;

    // CONSTANTS
    localparam real PERIOD = 31.25;
    localparam real SWEEP_NS = 687.5;
    localparam int CORNERS = 5;
    localparam int CODES = 8;
    localparam real NO_TONE = -1000.0;
    localparam real LOSS_LIMIT_DB = 0.5;
    // The threshold stands for a -45 dBm tone through 18 dB, about the typical high gain
    localparam real THRESHOLD_AT_OUTPUT_DBM = -45.0 + 18.0;
    localparam real DETECTOR_TAU = 5.0;
    localparam real MODEL_STEP = 0.25;

    // DEVICE
    logic       CAL_CLK = 1'b0;
    logic       RST_N;
    logic       CAL_EN = 1'b1;
    logic [2:0] TRIM = 3'd5;
    logic       GMODE = 1'b0;
    logic       COMPARE_ABOVE = 1'b0;
    wire        THRESHOLD_ABOVE;
    wire  [2:0] BANK;
    wire  [2:0] CODE;
    wire        GAIN_HIGH;
    wire        DETECTOR_ON;
    wire        AUTO_ZERO;
    wire        HOLD;
    wire        CAL_DONE;
    wire        CAL_FAIL;

    notalo_cal dut (.*);

    always #(PERIOD / 2) CAL_CLK = !CAL_CLK;

    // RESPONSES
    string corner_names[CORNERS];
    real   at_tone_db[CORNERS][CODES];
    real   in_band_db[CORNERS][CODES];
    int    picked[CORNERS];

    task automatic read_table(input string path);
        int    file, count, code, picks, codes;
        string line, kind, name;
        real   tone, band;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open the response table %s", path);
            $finish;
        end

        picks = 0;
        codes = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line.substr(0, 0) == "#")
                continue;
            if (line.substr(0, 3) == "pick") begin
                count = $sscanf(line, "%s %s %d", kind, name, code);
                if (count != 3 || picks >= CORNERS || code < 0 || code >= CODES) begin
                    $display("error: unparsed line in %s: %s", path, line);
                    $finish;
                end
                corner_names[picks] = name;
                picked[picks] = code;
                picks++;
            end else begin
                count = $sscanf(line, "%s %s %d %f %f", kind, name, code, tone, band);
                if (count != 5 || kind != "code" || picks == 0 || name != corner_names[picks - 1]
                        || code != codes % CODES) begin
                    $display("error: unparsed line in %s: %s", path, line);
                    $finish;
                end
                at_tone_db[picks - 1][code] = tone;
                in_band_db[picks - 1][code] = band;
                codes++;
            end
        end
        $fclose(file);

        if (picks != CORNERS || codes != CORNERS * CODES) begin
            $display("error: %s holds %0d corners and %0d codes, expected %0d and %0d",
                     path, picks, codes, CORNERS, CORNERS * CODES);
            $finish;
        end
    endtask

    // DETECTOR AND COMPARATOR MODEL
    // A square-law detector settling with one time constant, a hold that tracks while HOLD is high,
    // and a latch that decides when the auto-zero ends, with a signed input-referred error.
    int  corner = 0;
    real tone_dbm = NO_TONE;
    real error = 0.0;
    real detector = 0.0;
    real held = 0.0;

    function automatic real level(input real dbm);
        return dbm <= NO_TONE / 2 ? 0.0 : 10.0 ** (dbm / 10.0);
    endfunction

    always #(MODEL_STEP) begin
        real target;

        if (DETECTOR_ON === 1'b1 && !$isunknown(BANK))
            target = level(tone_dbm + at_tone_db[corner][BANK]);
        else
            target = 0.0;
        detector = detector + (target - detector) * (1.0 - $exp(-MODEL_STEP / DETECTOR_TAU));
        if (HOLD === 1'b1)
            held = detector;
    end

    always @(negedge AUTO_ZERO)
        if (DETECTOR_ON === 1'b1)
            COMPARE_ABOVE <= #2 detector - held > error;

    assign THRESHOLD_ABOVE = held > level(THRESHOLD_AT_OUTPUT_DBM);

    // A third of the detector's change for 0.5 dB at -35 dBm, the comparator's budget
    function automatic real comparator_error(input int index);
        real largest;

        largest = at_tone_db[index][0];
        for (int code = 1; code < CODES; code++)
            if (at_tone_db[index][code] > largest)
                largest = at_tone_db[index][code];
        return level(-35.0 + largest) * (10.0 ** (LOSS_LIMIT_DB / 10.0) - 1.0) / 3.0;
    endfunction

    // MONITORS
    wire [11:0] outputs = {BANK, CODE, GAIN_HIGH, DETECTOR_ON, AUTO_ZERO, HOLD, CAL_DONE, CAL_FAIL};
    bit  [11:0] unknown_bits = '0;
    bit         watching = 1'b0;

    real start_time = 0.0;
    real done_time = 0.0;
    real last_gated_edge = 0.0;
    int  starts = 0;
    int  holds = 0;
    int  settling_holds = 0;
    int  gain_released = 0;
    int  code_moved_in_hold = 0;
    int  hold_in_auto_zero = 0;

    always #(MODEL_STEP)
        if (watching)
            for (int bit_index = 0; bit_index < 12; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown_bits[bit_index] = 1'b1;

    always @(posedge DETECTOR_ON) begin
        start_time = $realtime;
        starts++;
    end

    always @(posedge CAL_DONE)
        done_time = $realtime;

    always @(posedge dut.gated_clock)
        last_gated_edge = $realtime;

    always @(posedge HOLD)
        if ($realtime - start_time < 4 * PERIOD) begin
            settling_holds++;
        end else begin
            holds++;
            if (AUTO_ZERO !== 1'b0)
                hold_in_auto_zero++;
        end

    // The hold closes at the edge that moves the code, so the check looks a picosecond later. The
    // settling slots' hold opens with the first code and tracks it, so it is not counted.
    always @(BANK) begin
        #0.001;
        if (HOLD === 1'b1 && $realtime - start_time >= 4 * PERIOD)
            code_moved_in_hold++;
    end

    always @(CAL_CLK)
        if (DETECTOR_ON === 1'b1 && GAIN_HIGH !== 1'b1)
            gain_released++;

    // CHECKS
    int    failures = 0;
    int    checks = 0;
    string label;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", label, what);
        end
    endtask

    task automatic clear_monitors();
        starts = 0;
        holds = 0;
        settling_holds = 0;
        gain_released = 0;
        code_moved_in_hold = 0;
        hold_in_auto_zero = 0;
    endtask

    // Released between clock edges, as the power-on reset would be
    task automatic reset_pulse();
        #(7.3);
        RST_N = 1'b0;
        #(100.0);
        RST_N = 1'b1;
    endtask

    task automatic wait_for_done();
        for (int period = 0; period < 80 && CAL_DONE !== 1'b1; period++)
            @(posedge CAL_CLK);
        repeat (10) @(posedge CAL_CLK);
    endtask

    task automatic check_end(input logic [2:0] trim_pins);
        real        duration;
        logic [2:0] bank_at_end;

        duration = done_time - start_time;
        check(CAL_DONE === 1'b1, "CAL_DONE did not rise");
        check(starts == 1, $sformatf("the sweep started %0d times", starts));
        check(duration > SWEEP_NS - 0.1 && duration < SWEEP_NS + 0.1,
              $sformatf("CAL_DONE %.2f ns after the start, expected %.1f", duration, SWEEP_NS));
        check(DETECTOR_ON === 1'b0, "detector still on after the end");
        check(AUTO_ZERO === 1'b0 && HOLD === 1'b0, "auto-zero or hold strobe after the end");
        check(last_gated_edge <= done_time, "the clock still runs after the end");
        check(holds >= 1 && holds <= CODES, $sformatf("%0d holds in the sweep", holds));
        check(settling_holds == starts, $sformatf("%0d holds in the settling slots after %0d starts", settling_holds, starts));
        check(hold_in_auto_zero == 0, "a hold during the auto-zero");
        check(code_moved_in_hold == 0, "the code changed while the hold was open");
        check(gain_released == 0, "GMODE not forced high during the sweep");
        check(CODE === BANK, "CODE differs from the bank's code");

        GMODE = 1'b1;
        #1;
        check(GAIN_HIGH === 1'b1, "gain does not follow GMODE high after the end");
        GMODE = 1'b0;
        #1;
        check(GAIN_HIGH === 1'b0, "gain does not follow GMODE low after the end");

        bank_at_end = BANK;
        TRIM = trim_pins + 3'd1;
        #1;
        if (CAL_FAIL === 1'b1)
            check(BANK === TRIM, "the bank does not follow the TRIM pins after a failed calibration");
        else
            check(BANK === bank_at_end, "the bank follows TRIM after a calibration");
        TRIM = trim_pins;
        #1;
    endtask

    // CASES
    task automatic run_sweep(input int index, input real dbm, input real error_sign, input bit expect_fail);
        logic [2:0] trim_pins;
        logic [2:0] chosen;
        real        loss;

        if (dbm <= NO_TONE / 2)
            label = $sformatf("%s without a tone, error %+.0f", corner_names[index], error_sign);
        else
            label = $sformatf("%s at %.0f dBm, error %+.0f", corner_names[index], dbm, error_sign);
        corner = index;
        tone_dbm = dbm;
        error = error_sign * comparator_error(index);
        trim_pins = 3'(index + 1);
        TRIM = trim_pins;
        GMODE = 1'b0;
        CAL_EN = 1'b1;

        // The hold starts stale and high, so code 0 is taken only because it is the first
        held = level(10.0 + at_tone_db[index][picked[index]] + (dbm <= NO_TONE / 2 ? -40.0 : dbm));
        detector = 0.0;

        clear_monitors();
        reset_pulse();
        wait_for_done();
        chosen = CODE;
        check_end(trim_pins);

        if (expect_fail) begin
            check(CAL_FAIL === 1'b1, "CAL_FAIL low without a usable tone");
            check(BANK === trim_pins, $sformatf("bank %0d, TRIM pins %0d", BANK, trim_pins));
            $display("case %s: CAL_FAIL %b, bank %0d from the TRIM pins", label, CAL_FAIL, BANK);
        end else begin
            check(CAL_FAIL === 1'b0, "CAL_FAIL with a tone");
            if (!$isunknown(chosen)) begin
                loss = in_band_db[index][picked[index]] - in_band_db[index][chosen];
                check(loss <= LOSS_LIMIT_DB, $sformatf("code %0d loses %.3f dB to the picker's %0d",
                                                       chosen, loss, picked[index]));
                $display("case %s: code %0d, picker %0d, loss %.3f dB", label, chosen, picked[index], loss);
            end else begin
                check(1'b0, "unknown code");
            end
        end
    endtask

    task automatic run_bypass();
        label = "CAL_EN low";
        CAL_EN = 1'b0;
        GMODE = 1'b1;
        tone_dbm = -32.0;
        clear_monitors();
        reset_pulse();
        repeat (30) @(posedge CAL_CLK);

        check(starts == 0, "a sweep started with CAL_EN low");
        check(CAL_DONE === 1'b0 && CAL_FAIL === 1'b0, "CAL_DONE or CAL_FAIL with CAL_EN low");
        check(DETECTOR_ON === 1'b0 && AUTO_ZERO === 1'b0 && HOLD === 1'b0, "detector or strobes on");
        for (int value = 0; value < CODES; value++) begin
            TRIM = 3'(value);
            #2;
            check(BANK === TRIM && CODE === TRIM, $sformatf("bank %0d with TRIM %0d", BANK, TRIM));
        end
        GMODE = 1'b0;
        #1;
        check(GAIN_HIGH === 1'b0, "gain does not follow GMODE low");
        GMODE = 1'b1;
        #1;
        check(GAIN_HIGH === 1'b1, "gain does not follow GMODE high");

        CAL_EN = 1'b1;
        repeat (30) @(posedge CAL_CLK);
        check(starts == 0, "CAL_EN rising after reset started a sweep");
        $display("case %s: bank follows TRIM over all eight codes", label);
    endtask

    task automatic run_mid_reset();
        int index;

        index = 0;
        label = "reset in mid-sweep";
        corner = index;
        tone_dbm = -32.0;
        error = comparator_error(index);
        TRIM = 3'd6;
        GMODE = 1'b0;
        CAL_EN = 1'b1;
        held = 0.0;
        clear_monitors();
        reset_pulse();
        repeat (12) @(posedge CAL_CLK);

        #(5.1);
        RST_N = 1'b0;
        #(1.0);
        check(DETECTOR_ON === 1'b0 && CAL_DONE === 1'b0, "reset does not stop the sweep at once");
        check(BANK === TRIM, "the bank leaves the TRIM pins during reset");
        #(40.0);
        RST_N = 1'b1;
        starts = 0;
        holds = 0;
        settling_holds = 0;
        wait_for_done();
        check_end(3'd6);
        check(CAL_FAIL === 1'b0, "CAL_FAIL after the restart");
        check(in_band_db[index][picked[index]] - in_band_db[index][CODE] <= LOSS_LIMIT_DB,
              $sformatf("code %0d after the restart", CODE));
        $display("case %s: restarted, code %0d", label, CODE);
    endtask

    // RUN
    initial begin
        string path;
        static real levels[3] = '{-35.0, -32.0, -29.0};
        static real signs[2] = '{1.0, -1.0};
        int    unknown;

        // Power-up: every register unknown until the reset falls from x at time 0
        RST_N = 1'b0;

        if (!$value$plusargs("table=%s", path)) begin
            $display("error: no +table= given");
            $finish;
        end
        read_table(path);

        #1;
        watching = 1'b1;

        for (int index = 0; index < CORNERS; index++)
            foreach (signs[s]) begin
                foreach (levels[l])
                    run_sweep(index, levels[l], signs[s], 1'b0);
                run_sweep(index, NO_TONE, signs[s], 1'b1);
                run_sweep(index, -50.0, signs[s], 1'b1);
            end
        run_bypass();
        run_mid_reset();

        unknown = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            unknown += unknown_bits[bit_index];

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("end of bench");
        $finish;
    end

endmodule

// Self-checking testbench of thermo_ctrl with short windows

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int WINDOW = 40;
    // Clocks from a window's last clock to its report, through the serial product
    localparam int REPORT_DELAY = 15;
    localparam int LONG_WINDOW = 4200;
    localparam int SHORT_WINDOW = 16;
    localparam real PERIOD = 1000.0;

    // DIR toggles every 4 clocks, so every window of 40 clocks holds exactly 10 edges
    localparam int DIR_HALF_PERIOD = 4;
    localparam int EDGES_PER_WINDOW = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        long_rst_n;
    logic        dir = 1'b0;
    logic        long_dir = 1'b0;
    logic [6:0]  trim = 7'd76;
    logic [11:0] offset = '0;
    logic [11:0] long_offset = '0;
    bit          longDone = 1'b0;

    wire [12:0] dout, long_dout;
    wire        valid, long_valid, rot, long_rot;

    thermo_ctrl #(.WINDOW_CYCLES(WINDOW)) dut (
        .clk, .rst_n, .dir, .trim, .offset, .dout, .valid, .rot
    );

    thermo_ctrl #(.WINDOW_CYCLES(LONG_WINDOW)) long_dut (
        .clk, .rst_n(long_rst_n), .dir(long_dir), .trim(7'd76), .offset(long_offset),
        .dout(long_dout), .valid(long_valid), .rot(long_rot)
    );

    always #(PERIOD / 2) clk = !clk;

    // Curvature constants: the module's own first, then fixed ones of both signs
    localparam int CONSTANTS = 7;

    function automatic int numeratorOf(int index);
        case (index)
            1: return -150;
            2: return 150;
            3: return -1;
            4: return 1;
            5: return 32768;
            6: return -32768;
            default: return 0;
        endcase
    endfunction

    function automatic int shiftOf(int index);
        case (index)
            1, 2: return 20;
            3, 4: return 1;
            5, 6: return 40;
            default: return 0;
        endcase
    endfunction

    // With each constant, one instance whose DIR never moves (D = -offset) and
    // one whose DIR toggles every clock, so that its count saturates (D = 4095 - offset)
    logic [11:0] idle_offset = '0;
    logic [11:0] full_offset = '0;
    wire  [12:0] idle_dout [CONSTANTS];
    wire  [12:0] full_dout [CONSTANTS];
    wire         idle_valid [CONSTANTS];
    wire         full_valid [CONSTANTS];
    wire         idle_rot [CONSTANTS];
    wire         full_rot [CONSTANTS];
    int          numerators [CONSTANTS];
    int          shifts [CONSTANTS];

    for (genvar i = 0; i < CONSTANTS; i++) begin : curve
        if (i == 0) begin : chosen
            thermo_ctrl #(.WINDOW_CYCLES(SHORT_WINDOW)) idle (
                .clk, .rst_n(long_rst_n), .dir(1'b0), .trim(7'd0), .offset(idle_offset),
                .dout(idle_dout[i]), .valid(idle_valid[i]), .rot(idle_rot[i])
            );
            thermo_ctrl #(.WINDOW_CYCLES(LONG_WINDOW)) full (
                .clk, .rst_n(long_rst_n), .dir(long_dir), .trim(7'd0), .offset(full_offset),
                .dout(full_dout[i]), .valid(full_valid[i]), .rot(full_rot[i])
            );
            initial begin
                numerators[i] = idle.K_NUMERATOR;
                shifts[i] = idle.K_SHIFT;
            end
        end else begin : chosen
            thermo_ctrl #(
                .WINDOW_CYCLES(SHORT_WINDOW), .K_NUMERATOR(numeratorOf(i)), .K_SHIFT(shiftOf(i))
            ) idle (
                .clk, .rst_n(long_rst_n), .dir(1'b0), .trim(7'd0), .offset(idle_offset),
                .dout(idle_dout[i]), .valid(idle_valid[i]), .rot(idle_rot[i])
            );
            thermo_ctrl #(
                .WINDOW_CYCLES(LONG_WINDOW), .K_NUMERATOR(numeratorOf(i)), .K_SHIFT(shiftOf(i))
            ) full (
                .clk, .rst_n(long_rst_n), .dir(long_dir), .trim(7'd0), .offset(full_offset),
                .dout(full_dout[i]), .valid(full_valid[i]), .rot(full_rot[i])
            );
            initial begin
                numerators[i] = numeratorOf(i);
                shifts[i] = shiftOf(i);
            end
        end
    end

    // Expected reading, by floor division on 64 bits rather than the shift
    // that the design uses: D + floor(K*D*(D - 340) + 1/2), saturated to 13
    // bits, or the raw count while the offset is 0
    function automatic longint unsaturated(int count, int offset, int numerator, int shift);
        longint d, numerator2, denominator, quotient;
        if (offset == 0)
            return count;
        d = count - offset;
        numerator2 = 2 * longint'(numerator) * d * (d - 340) + (longint'(1) << shift);
        denominator = longint'(1) << (shift + 1);
        quotient = numerator2 / denominator;
        if (numerator2 % denominator != 0 && numerator2 < 0)
            quotient--;
        return d + quotient;
    endfunction

    function automatic int expected(int count, int offset, int numerator, int shift);
        longint value = unsaturated(count, offset, numerator, shift);
        return value > 4095 ? 4095 : value < -4096 ? -4096 : int'(value);
    endfunction

    // Results, one entry per check
    localparam int CHECKS = 26;
    string names[CHECKS];
    int    failures[CHECKS];
    string firstFailure[CHECKS];

    initial begin
        names[0] = "reset_outputs_zero";
        names[1] = "outputs_known";
        names[2] = "first_window_skipped";
        names[3] = "both_edges_counted";
        names[4] = "boundary_edge_once";
        names[5] = "valid_one_clock";
        names[6] = "valid_period";
        names[7] = "rot_half_window";
        names[8] = "negative_reading";
        names[9] = "positive_reading";
        names[10] = "saturation";
        names[11] = "saturation_before_offset";
        names[12] = "trim_change_restarts";
        names[13] = "trim_window_complete";
        names[14] = "sync_latency";
        names[15] = "trim_change_last_clock";
        names[16] = "trim_change_first_clock";
        names[17] = "correction_model";
        names[18] = "correction_positive_d";
        names[19] = "correction_negative_d";
        names[20] = "correction_trim_points";
        names[21] = "correction_rounding";
        names[22] = "correction_width";
        names[23] = "correction_bypass";
        names[24] = "saturation_top";
        names[25] = "saturation_bottom";
    end

    function automatic void check(string name, bit condition, string message);
        int index = -1;
        for (int i = 0; i < CHECKS; i++)
            if (names[i] == name)
                index = i;
        if (index < 0)
            $fatal(1, "no check named %s", name);
        if (!condition) begin
            if (failures[index] == 0)
                firstFailure[index] = message;
            failures[index]++;
        end
    endfunction

    // Clock count, and what the outputs showed at each falling edge
    int   cycle = 0;
    int   validCycles[$];
    int   readings[$];
    int   rotCycles[$];
    logic lastValid = 1'b0;
    logic lastRot = 1'b0;

    always @(posedge clk) cycle++;

    always @(negedge clk) begin
        if (rst_n) begin
            check("valid_one_clock", !(valid && lastValid),
                  $sformatf("valid high on two clocks in a row at cycle %0d", cycle));
            if (valid) begin
                validCycles.push_back(cycle);
                readings.push_back($signed(dout));
            end
            if (rot !== lastRot)
                rotCycles.push_back(cycle);
        end

        // Icarus 13 gives $isunknown of a wide concatenation as 1 for known bits, so reduce instead
        check("outputs_known", ^{dout, valid, rot, long_dout, long_valid, long_rot} !== 1'bx,
              $sformatf("unknown output at cycle %0d: dout %b, valid %b, rot %b", cycle, dout, valid, rot));
        for (int i = 0; i < CONSTANTS; i++)
            check("outputs_known",
                  ^{idle_dout[i], idle_valid[i], idle_rot[i], full_dout[i], full_valid[i], full_rot[i]} !== 1'bx,
                  $sformatf("unknown output of curvature instance %0d at cycle %0d", i, cycle));
        lastValid = valid;
        lastRot = rot;
    end

    // DIR square wave, started a given number of clocks after reset
    int dirPhase = 0;
    bit dirRunning = 1'b0;

    always begin
        wait (dirRunning);
        repeat (dirPhase) @(posedge clk);
        while (dirRunning) begin
            repeat (DIR_HALF_PERIOD) @(posedge clk);
            #(0.3 * PERIOD);
            if (dirRunning)
                dir = !dir;
        end
    end

    task automatic checkZero(string when);
        check("reset_outputs_zero", dout === 13'd0 && valid === 1'b0 && rot === 1'b0,
              $sformatf("%s: dout %b, valid %b, rot %b", when, dout, valid, rot));
    endtask

    // Reset, then wait for a number of reported windows
    task automatic session(int phase, int windows);
        int released;

        @(posedge clk);
        #(0.2 * PERIOD);
        rst_n = 1'b0;
        dirRunning = 1'b0;
        dir = 1'b0;
        #1;
        checkZero($sformatf("phase %0d, just after reset", phase));

        repeat (5) begin
            @(negedge clk);
            dir = !dir;
            checkZero($sformatf("phase %0d, during reset", phase));
        end
        dir = 1'b0;
        validCycles.delete();
        readings.delete();
        rotCycles.delete();
        dirPhase = phase;
        rst_n = 1'b1;
        dirRunning = 1'b1;
        released = cycle;

        waitReports(windows);

        check("first_window_skipped",
              validCycles[0] - released >= 2 * WINDOW + REPORT_DELAY && validCycles[0] - released <= 2 * WINDOW + REPORT_DELAY + 3,
              $sformatf("phase %0d: first report %0d clocks after reset", phase, validCycles[0] - released));

        foreach (readings[i]) begin
            if (phase == 0)
                check("both_edges_counted", readings[i] == EDGES_PER_WINDOW,
                      $sformatf("window %0d read %0d, not %0d", i, readings[i], EDGES_PER_WINDOW));
            check("boundary_edge_once", readings[i] == EDGES_PER_WINDOW,
                  $sformatf("phase %0d, window %0d read %0d, not %0d", phase, i, readings[i], EDGES_PER_WINDOW));
        end
        for (int i = 1; i < validCycles.size(); i++)
            check("valid_period", validCycles[i] - validCycles[i - 1] == WINDOW,
                  $sformatf("reports %0d clocks apart", validCycles[i] - validCycles[i - 1]));
        checkRot($sformatf("phase %0d", phase));
    endtask

    // rot toggles once a window, half a window before each window's end,
    // which comes one clock ahead of its report
    task automatic checkRot(string when);
        foreach (validCycles[i]) begin
            bit found = 1'b0;
            foreach (rotCycles[j])
                found |= rotCycles[j] == validCycles[i] - REPORT_DELAY - WINDOW / 2;
            check("rot_half_window", found,
                  $sformatf("%s: no rot toggle %0d clocks before the report at %0d", when, WINDOW / 2 + REPORT_DELAY, validCycles[i]));
        end
        for (int j = 1; j < rotCycles.size(); j++)
            check("rot_half_window", rotCycles[j] - rotCycles[j - 1] == WINDOW,
                  $sformatf("%s: rot toggles %0d clocks apart", when, rotCycles[j] - rotCycles[j - 1]));
    endtask

    task automatic waitReports(int count);
        int seen = validCycles.size();
        while (validCycles.size() < seen + count) @(negedge clk);
    endtask

    // Trim change that acts on the clock `late` after a window's last clock.
    // That window's own report comes only if it ended before the change
    // acted, and the restarted window is not reported, so the next report
    // follows two windows and one clock after the change acts.
    task automatic trimOnClock(string name, int late);
        int last, acting;
        string wanted, seen;

        waitReports(1);
        last = validCycles[$];
        acting = last - REPORT_DELAY + WINDOW + late;
        while (cycle != acting - 3) @(negedge clk);
        trim = trim + 7'd1;
        while (cycle != acting - 1) @(negedge clk);
        check(name, dut.trim_changed === 1'b1 && dut.window_end === (late == 0) && (late == 0 || dut.cycle == 0),
              $sformatf("the trim change does not act on the intended clock (window_end %b, cycle %0d)",
                        dut.window_end, dut.cycle));

        while (cycle != acting + 2 * WINDOW + REPORT_DELAY + 1) @(negedge clk);
        if (late > 0)
            wanted = $sformatf(" %0d", acting - late + REPORT_DELAY);
        wanted = {wanted, $sformatf(" %0d", acting + 2 * WINDOW + REPORT_DELAY)};
        foreach (validCycles[i])
            if (validCycles[i] > last)
                seen = {seen, $sformatf(" %0d", validCycles[i])};
        check(name, seen == wanted,
              $sformatf("after a change acting at %0d, reports at%s, not%s", acting, seen, wanted));
        check(name, readings[$] == EDGES_PER_WINDOW,
              $sformatf("the first window after the change read %0d, not %0d", readings[$], EDGES_PER_WINDOW));
    endtask

    // Curvature readings by constant and D, filled by the two sweeps
    localparam int NO_READING = 99999;
    int  curveReadings [CONSTANTS][8192];
    bit  curveDone [2];

    initial
        for (int i = 0; i < CONSTANTS; i++)
            for (int d = 0; d < 8192; d++)
                curveReadings[i][d] = NO_READING;

    // One offset a window. Each report is checked against the model, and a
    // saturated one also under its own check.
    task automatic record(int index, int count, int offset, logic [12:0] word, logic reported);
        int reading = $signed(word);
        longint exact = unsaturated(count, offset, numerators[index], shifts[index]);
        int want = expected(count, offset, numerators[index], shifts[index]);
        string where = $sformatf("K = %0d / 2**%0d, count %0d, offset %0d", numerators[index], shifts[index],
                                 count, offset);

        check("correction_model", reported === 1'b1, $sformatf("%s: no report with the others", where));
        check("correction_model", reading == want, $sformatf("%s: read %0d, not %0d", where, reading, want));
        if (exact > 4095)
            check("saturation_top", reading == 4095, $sformatf("%s: read %0d, not 4095", where, reading));
        if (exact < -4096)
            check("saturation_bottom", reading == -4096, $sformatf("%s: read %0d, not -4096", where, reading));
        if (offset != 0)
            curveReadings[index][count - offset + 4096] = reading;
    endtask

    initial begin
        static int offsets[$] = '{0, 1, 3, 100, 340, 1000, 2000, 4094, 4095};
        wait (long_rst_n === 1'b1);
        foreach (offsets[j]) begin
            idle_offset = 12'(offsets[j]);
            @(posedge idle_valid[0]);
            @(negedge clk);
            for (int i = 0; i < CONSTANTS; i++) begin
                record(i, 0, offsets[j], idle_dout[i], idle_valid[i]);
                if (offsets[j] == 0)
                    check("correction_bypass", idle_dout[i] === 13'd0,
                          $sformatf("no edges and offset 0 read %0d with K = %0d / 2**%0d, not 0",
                                    $signed(idle_dout[i]), numerators[i], shifts[i]));
            end
        end
        curveDone[0] = 1'b1;
    end

    initial begin
        static int offsets[$] = '{0, 1, 95, 3095, 3755, 3925, 3995, 4095};
        wait (long_rst_n === 1'b1);
        foreach (offsets[j]) begin
            full_offset = 12'(offsets[j]);
            @(posedge full_valid[0]);
            @(negedge clk);
            for (int i = 0; i < CONSTANTS; i++) begin
                record(i, 4095, offsets[j], full_dout[i], full_valid[i]);
                if (offsets[j] == 0)
                    check("correction_bypass", full_dout[i] === 13'd4095,
                          $sformatf("a saturated count and offset 0 read %0d with K = %0d / 2**%0d, not 4095",
                                    $signed(full_dout[i]), numerators[i], shifts[i]));
            end
        end
        curveDone[1] = 1'b1;
    end

    task automatic knownAnswer(string name, int index, int d, int want, string why);
        int reading = curveReadings[index][d + 4096];
        check(name, reading == want,
              $sformatf("K = %0d / 2**%0d, D = %0d read %0d, not %0d (%s)", numerators[index], shifts[index], d,
                        reading, want, why));
    endtask

    // Known answers, worked out by hand. K is -150/2**20 for constant 1,
    // +150/2**20 for 2, -1/2 for 3, +1/2 for 4, and +-2**15/2**40 for 5 and 6.
    task automatic knownAnswers();
        knownAnswer("correction_positive_d", 1, 1000, 906, "K*D*(D-340) = -94.41");
        knownAnswer("correction_positive_d", 1, 100, 103, "+3.43");
        knownAnswer("correction_positive_d", 2, 1000, 1094, "+94.41");
        knownAnswer("correction_positive_d", 2, 100, 97, "-3.43");
        knownAnswer("correction_negative_d", 1, -1000, -1192, "-191.69");
        knownAnswer("correction_negative_d", 1, -100, -106, "-6.29");
        knownAnswer("correction_negative_d", 2, -1000, -808, "+191.69");
        knownAnswer("correction_negative_d", 2, -100, -94, "+6.29");
        for (int i = 0; i < CONSTANTS; i++) begin
            knownAnswer("correction_trim_points", i, 0, 0, "D = 0");
            knownAnswer("correction_trim_points", i, 340, 340, "D = 340");
        end
        knownAnswer("correction_rounding", 1, 1000, 906, "-94.41 + 1/2 truncates to -93");
        knownAnswer("correction_rounding", 1, -1000, -1192, "-191.69 + 1/2 truncates to -191");
        knownAnswer("correction_rounding", 3, -1, -171, "-170.5 rounds up to -170");
        knownAnswer("correction_rounding", 3, -3, -517, "-514.5 rounds up to -514");
        knownAnswer("correction_rounding", 4, -1, 170, "+170.5 rounds up to 171");
        knownAnswer("correction_width", 5, -4094, -4093, "+0.541");
        knownAnswer("correction_width", 6, -4094, -4095, "-0.541");
        knownAnswer("correction_width", 5, 4094, 4094, "+0.458");
        knownAnswer("correction_width", 6, 4094, 4094, "-0.458");
        knownAnswer("saturation_top", 2, 4094, 4095, "+2198.6");
        knownAnswer("saturation_top", 4, -4095, 4095, "+9080662.5");
        knownAnswer("saturation_bottom", 1, -4095, -4096, "-2598.0");
        knownAnswer("saturation_bottom", 3, 4094, -4096, "-7684438");
    endtask

    // Long window: DIR toggles every clock, 4200 edges a window
    initial begin
        int longReadings[$];

        #(3.3 * PERIOD);
        long_rst_n = 1'b1;
        fork
            forever begin
                @(posedge clk);
                #(0.3 * PERIOD);
                long_dir = !long_dir;
            end
        join_none
        repeat (2) begin
            @(posedge long_valid);
            @(negedge clk);
            longReadings.push_back($signed(long_dout));
            long_offset = 12'd95;
        end
        check("saturation", longReadings[0] == 4095,
              $sformatf("4200 edges read %0d, not 4095", longReadings[0]));
        check("saturation_before_offset",
              longReadings[1] == expected(4095, 95, long_dut.K_NUMERATOR, long_dut.K_SHIFT),
              $sformatf("4200 edges less 95 read %0d, not %0d (D = 4000 corrected)", longReadings[1],
                        expected(4095, 95, long_dut.K_NUMERATOR, long_dut.K_SHIFT)));
        longDone = 1'b1;
    end

    // Resets fall from unknown at time 0, so the flops see an edge
    initial begin
        rst_n = 1'b0;
        long_rst_n = 1'b0;
    end

    initial begin
        int changed, reports, last, value;

        // Out of reset, before any clock
        #1;
        checkZero("at time 0");

        // Every phase of DIR against the window boundary
        for (int phase = 0; phase < DIR_HALF_PERIOD; phase++)
            session(phase, 3);

        // A reset with rot high and a reading held. Trim 0 is the synchronizer's
        // reset value, so no trim change hides the first window from here on.
        @(negedge clk);
        while (rot !== 1'b1) @(negedge clk);
        check("reset_outputs_zero", dout !== 13'd0, "no reading held before the second reset");
        #(0.2 * PERIOD);
        trim = 7'd0;
        rst_n = 1'b0;
        #1;
        checkZero("reset with rot high");
        session(0, 2);

        // Offset above and below the count, read through the module's own K
        offset = 12'd25;
        waitReports(1);
        value = expected(EDGES_PER_WINDOW, 25, dut.K_NUMERATOR, dut.K_SHIFT);
        check("negative_reading", value < 0 && readings[$] == value && dout == 13'(value),
              $sformatf("10 edges less 25 read %0d (dout %h), not %0d", readings[$], dout, value));
        offset = 12'd3;
        waitReports(1);
        value = expected(EDGES_PER_WINDOW, 3, dut.K_NUMERATOR, dut.K_SHIFT);
        check("positive_reading", value > 0 && readings[$] == value,
              $sformatf("10 edges less 3 read %0d, not %0d", readings[$], value));
        offset = '0;

        // Trim change in mid-window
        waitReports(1);
        repeat (15) @(posedge clk);
        #(0.3 * PERIOD);
        trim = 7'd77;
        changed = cycle;
        reports = validCycles.size();
        waitReports(2);
        check("trim_change_restarts",
              validCycles[reports] - changed >= 2 * WINDOW + REPORT_DELAY && validCycles[reports] - changed <= 2 * WINDOW + REPORT_DELAY + 3,
              $sformatf("first report %0d clocks after the trim change", validCycles[reports] - changed));
        check("trim_window_complete", readings[reports] == EDGES_PER_WINDOW && readings[reports + 1] == EDGES_PER_WINDOW,
              $sformatf("windows after the trim change read %0d and %0d", readings[reports], readings[reports + 1]));
        while (rotCycles.size() > 0 && rotCycles[0] <= changed) void'(rotCycles.pop_front());
        while (validCycles.size() > 0 && validCycles[0] <= changed) begin
            void'(validCycles.pop_front());
            void'(readings.pop_front());
        end
        checkRot("after the trim change");

        // A trim change at the pin acts three clocks later, through trim_meta
        // and trim_sync. Here it acts on a window's last clock, and then on
        // the first clock of a window, whose predecessor is still reported.
        trimOnClock("trim_change_last_clock", 0);
        trimOnClock("trim_change_first_clock", 1);

        // Synchronizer latency: an edge 3 clocks before a window's last clock
        // counts in that window, and one 2 clocks before counts in the next.
        // The last clock comes REPORT_DELAY clocks ahead of its report.
        dirRunning = 1'b0;
        waitReports(1);
        reports = validCycles.size();
        last = validCycles[$];
        while (cycle != last - REPORT_DELAY + WINDOW - 3) @(negedge clk);
        dir = !dir;
        waitReports(1);
        last = validCycles[$];
        while (cycle != last - REPORT_DELAY + WINDOW - 2) @(negedge clk);
        dir = !dir;
        waitReports(2);
        check("sync_latency", readings[reports] == 1 && readings[reports + 1] == 0 && readings[reports + 2] == 1,
              $sformatf("single edges read %0d, %0d, %0d, not 1, 0, 1",
                        readings[reports], readings[reports + 1], readings[reports + 2]));

        wait (longDone && curveDone[0] && curveDone[1]);
        knownAnswers();

        for (int i = 0; i < CHECKS; i++)
            if (failures[i] == 0)
                $display("check %s pass", names[i]);
            else
                $display("check %s fail (%0d times): %s", names[i], failures[i], firstFailure[i]);
        $display("done");
        $finish;
    end

    // Guard against a hung run
    initial begin
        #(60000 * PERIOD);
        $display("timeout at cycle %0d", cycle);
        $finish;
    end

endmodule

// Self-checking testbench of thermo_ctrl with short windows

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int WINDOW = 40;
    localparam int LONG_WINDOW = 4200;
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

    // Results, one entry per check
    localparam int CHECKS = 15;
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
              validCycles[0] - released >= 2 * WINDOW && validCycles[0] - released <= 2 * WINDOW + 3,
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

    // rot toggles once a window, half a window before each report
    task automatic checkRot(string when);
        foreach (validCycles[i]) begin
            bit found = 1'b0;
            foreach (rotCycles[j])
                found |= rotCycles[j] == validCycles[i] - WINDOW / 2;
            check("rot_half_window", found,
                  $sformatf("%s: no rot toggle %0d clocks before the report at %0d", when, WINDOW / 2, validCycles[i]));
        end
        for (int j = 1; j < rotCycles.size(); j++)
            check("rot_half_window", rotCycles[j] - rotCycles[j - 1] == WINDOW,
                  $sformatf("%s: rot toggles %0d clocks apart", when, rotCycles[j] - rotCycles[j - 1]));
    endtask

    task automatic waitReports(int count);
        int seen = validCycles.size();
        while (validCycles.size() < seen + count) @(negedge clk);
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
        check("saturation_before_offset", longReadings[1] == 4000,
              $sformatf("4200 edges less 95 read %0d, not 4000", longReadings[1]));
        longDone = 1'b1;
    end

    // Resets fall from unknown at time 0, so the flops see an edge
    initial begin
        rst_n = 1'b0;
        long_rst_n = 1'b0;
    end

    initial begin
        int changed, reports, last;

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

        // Offset above and below the count
        offset = 12'd25;
        waitReports(1);
        check("negative_reading", readings[$] == EDGES_PER_WINDOW - 25 && dout == 13'h1ff1,
              $sformatf("10 edges less 25 read %0d (dout %h)", readings[$], dout));
        offset = 12'd3;
        waitReports(1);
        check("positive_reading", readings[$] == EDGES_PER_WINDOW - 3,
              $sformatf("10 edges less 3 read %0d", readings[$]));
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
              validCycles[reports] - changed >= 2 * WINDOW && validCycles[reports] - changed <= 2 * WINDOW + 3,
              $sformatf("first report %0d clocks after the trim change", validCycles[reports] - changed));
        check("trim_window_complete", readings[reports] == EDGES_PER_WINDOW && readings[reports + 1] == EDGES_PER_WINDOW,
              $sformatf("windows after the trim change read %0d and %0d", readings[reports], readings[reports + 1]));
        while (rotCycles.size() > 0 && rotCycles[0] <= changed) void'(rotCycles.pop_front());
        while (validCycles.size() > 0 && validCycles[0] <= changed) begin
            void'(validCycles.pop_front());
            void'(readings.pop_front());
        end
        checkRot("after the trim change");

        // Synchronizer latency: an edge 3 clocks before a window's last clock
        // counts in that window, and one 2 clocks before counts in the next
        dirRunning = 1'b0;
        waitReports(1);
        reports = validCycles.size();
        last = validCycles[$];
        while (cycle != last + WINDOW - 3) @(negedge clk);
        dir = !dir;
        waitReports(1);
        last = validCycles[$];
        while (cycle != last + WINDOW - 2) @(negedge clk);
        dir = !dir;
        waitReports(2);
        check("sync_latency", readings[reports] == 1 && readings[reports + 1] == 0 && readings[reports + 2] == 1,
              $sformatf("single edges read %0d, %0d, %0d, not 1, 0, 1",
                        readings[reports], readings[reports + 1], readings[reports + 2]));

        wait (longDone);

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
        #(20000 * PERIOD);
        $display("timeout at cycle %0d", cycle);
        $finish;
    end

endmodule

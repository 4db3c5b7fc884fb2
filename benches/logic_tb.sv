// Self-checking testbench of thermo_ctrl around the converter model
//
// usage: vvp IMAGE +parameters=FILE +trim=CODE +offset=WORD +k_numerator=N +k_shift=S
// A reference written from the logic's specification counts the DIR edges
// that the logic receives against its own clock count and predicts every
// report. It prints "check NAME pass|fail", "conversions N" and "done".

`timescale 1ns / 1ps

module logic_tb #(parameter int TRIM_LATENCY = 3, parameter int REPORT_LATENCY = 15);

    localparam real CLOCK_PERIOD = 1000.0;
    localparam int WINDOW = 20000;
    // A DIR edge is counted on the third clock after it, a TRIM change
    // restarts the window on the third clock after it, and a report shows
    // one clock after its window's last clock.
    localparam int DIR_LATENCY = 3;
    localparam int COUNT_MAX = 4095;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [6:0]  trim;
    logic [11:0] offset;
    logic        model_dir, fast_dir = 1'b0;
    bit          fast = 1'b0;
    wire         dir = fast ? fast_dir : model_dir;
    wire [12:0]  dout;
    wire         valid, rot;

    thermo_converter_model converter (.trim, .rot, .dir(model_dir));
    thermo_ctrl dut (.clk, .rst_n, .dir, .trim, .offset, .dout, .valid, .rot);

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // Reference
    longint clocks = 0;            // clocks since reset release
    longint windowStart = 1;       // first clock of the running window
    longint restartAt = -1;        // clock of a pending restart
    bit     skip = 1'b1;           // the running window is not reported
    int     windowCount = 0;
    longint pendingEdges [$];      // clock at which each DIR edge counts
    longint reportAt = -1;
    int     expectedDout;
    int     conversions = 0;
    int     failures = 0;
    int     numerator, shift;

    function automatic int expected(input int count, input int word);
        int difference;
        real product;
        int corrected;
        if (count > COUNT_MAX) count = COUNT_MAX;
        if (word == 0) return count;
        difference = count - word;
        product = (numerator * 1.0 / (2.0 ** shift)) * difference * (difference - 340);
        corrected = difference + $rtoi($floor(product + 0.5));
        if (corrected > 4095) corrected = 4095;
        if (corrected < -4096) corrected = -4096;
        return corrected;
    endfunction

    // Taken on the logic's own DIR, because the model's edges do not reach it
    // while the fast source drives it, and a change of source can make one
    always @(dir) begin
        if (rst_n && $time > 0) pendingEdges.push_back(clocks + DIR_LATENCY);
    end

    always @(trim) begin
        if (rst_n && $time > 0) restartAt = clocks + TRIM_LATENCY;
    end

    // The TRIM stages leave reset at 0, so a nonzero TRIM restarts the first window
    always @(posedge rst_n) begin
        if (trim != 7'd0) restartAt = TRIM_LATENCY;
    end

    // A sequence that stalls ends here, by its count of windows
    initial begin
        repeat (40 * WINDOW) @(posedge clk);
        fail("sequence_ends", "the sequence ran past 40 windows");
        $display("conversions %0d", conversions);
        $display("failures %0d", failures);
        $display("done");
        $finish;
    end

    always @(negedge rst_n) begin
        clocks = 0;
        windowStart = 1;
        restartAt = -1;
        skip = 1'b1;
        windowCount = 0;
        pendingEdges.delete();
        reportAt = -1;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            clocks++;
            while (pendingEdges.size() > 0 && pendingEdges[0] <= clocks) begin
                if (pendingEdges[0] == clocks) windowCount++;
                void'(pendingEdges.pop_front());
            end

            // Reports, checked on the clock after they show
            if (reportAt == clocks - 1) check_report();
            else if (valid !== 1'b0) fail("valid_only_when_due", $sformatf("valid %b at clock %0d", valid, clocks));

            if (clocks == restartAt) begin
                windowStart = clocks + 1;
                windowCount = 0;
                skip = 1'b1;
                restartAt = -1;
            end else if (clocks == windowStart + WINDOW - 1) begin
                if (!skip) begin
                    reportAt = clocks + REPORT_LATENCY;
                    expectedDout = expected(windowCount, offset);
                end
                windowStart = clocks + 1;
                windowCount = 0;
                skip = 1'b0;
            end
        end else begin
            if (dout !== 13'd0 || valid !== 1'b0) fail("outputs_zero_in_reset", $sformatf("dout %h valid %b", dout, valid));
        end
    end

    task automatic fail(input string name, input string detail);
        failures++;
        $display("check %s fail (%s) at %0t", name, detail, $time);
    endtask

    // Sampled just after the clock edge at which the report shows
    task automatic check_report();
        conversions++;
        if (valid !== 1'b1) fail("report_valid", $sformatf("no valid at clock %0d", clocks - 1));
        else if ($signed(dout) !== expectedDout)
            fail("report_value", $sformatf("dout %0d, expected %0d", $signed(dout), expectedDout));
        else $display("conversion %0d dout %0d", conversions, $signed(dout));
    endtask

    // Stimulus helpers on the reference's clock count
    task automatic wait_reports(input int count);
        repeat (count) begin
            do @(posedge clk); while (!(reportAt == clocks));
        end
    endtask

    task automatic change_trim_on(input int cycle, input logic [6:0] code);
        // The change lands so that the logic restarts on that clock of the
        // next window
        longint target = windowStart + WINDOW + cycle - TRIM_LATENCY;
        do @(posedge clk); while (clocks != target);
        #(CLOCK_PERIOD / 4) trim = code;
    endtask

    real temperatures [0:4] = '{-20.0, 27.0, 85.0, 100.0, 0.0};

    // Reset from X to 0 at time 0, so that the asynchronous reset acts
    initial rst_n = 1'b0;

    initial begin
        int code, word;
        logic [8*256-1:0] parameters;

        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "logic: no +parameters");
        if (!$value$plusargs("trim=%d", code)) $fatal(1, "logic: no +trim");
        if (!$value$plusargs("offset=%d", word)) $fatal(1, "logic: no +offset");
        if (!$value$plusargs("k_numerator=%d", numerator)) $fatal(1, "logic: no +k_numerator");
        if (!$value$plusargs("k_shift=%d", shift)) $fatal(1, "logic: no +k_shift");
        converter.load_parameters(parameters);
        trim = code;
        offset = word;

        // Trimmed conversions across temperature, each window a new one
        // Released between clock edges, so RTL and gates agree on the first clock
        #(2.25 * CLOCK_PERIOD) rst_n = 1'b1;
        foreach (temperatures[index]) begin
            converter.set_temperature(temperatures[index]);
            wait_reports(2);
        end

        // TRIM changes on a window's last clock and on its first
        change_trim_on(WINDOW - 1, code - 1);
        wait_reports(2);
        change_trim_on(0, code);
        wait_reports(2);

        // Reset in mid-window, then the first window is skipped
        do @(posedge clk); while (clocks != windowStart + WINDOW / 3);
        #(CLOCK_PERIOD / 4) rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(CLOCK_PERIOD / 4) rst_n = 1'b1;
        wait_reports(2);

        // OFFSET above the count
        offset = 12'd4000;
        wait_reports(2);
        offset = word;

        // The count saturating on a fast DIR
        fast = 1'b1;
        wait_reports(2);
        fast = 1'b0;
        wait_reports(1);

        repeat (3) @(posedge clk);
        $display("conversions %0d", conversions);
        $display("failures %0d", failures);
        $display("done");
        $finish;
    end

    // 400 k DIR edges a second, twice what saturates the count
    always #(2500.0) if (fast) fast_dir = !fast_dir;

endmodule

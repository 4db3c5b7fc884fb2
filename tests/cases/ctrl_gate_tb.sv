// Gate-level testbench of the routed thermo_ctrl over two full 20,000-clock windows

`timescale 1ns / 1ps

module ctrl_gate_tb;

    localparam int WINDOW = 20000;
    localparam real PERIOD = 1000.0;

    // DIR toggles every 16 clocks, so every window holds exactly 1250 edges
    localparam int DIR_HALF_PERIOD = 16;
    localparam int EDGES_PER_WINDOW = 1250;
    // Clocks from a window's last clock to its report, through the serial product
    localparam int REPORT_DELAY = 15;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dir = 1'b0;
    logic [6:0]  trim = 7'd76;
    logic [11:0] offset = '0;

    wire [12:0] dout;
    wire        valid, rot;

    thermo_ctrl dut (.clk, .rst_n, .dir, .trim, .offset, .dout, .valid, .rot);

    always #(PERIOD / 2) clk = !clk;

    // Results, one entry per check
    localparam int CHECKS = 7;
    string names[CHECKS];
    int    checked[CHECKS];
    int    failures[CHECKS];
    string firstFailure[CHECKS];

    initial begin
        names[0] = "reset_outputs_zero";
        names[1] = "outputs_known";
        names[2] = "first_window_skipped";
        names[3] = "raw_count";
        names[4] = "valid_one_clock";
        names[5] = "valid_period";
        names[6] = "rot_half_window";
    end

    function automatic void check(string name, bit condition, string message);
        int index = -1;
        for (int i = 0; i < CHECKS; i++)
            if (names[i] == name)
                index = i;
        if (index < 0)
            $fatal(1, "no check named %s", name);
        checked[index]++;
        if (!condition) begin
            if (failures[index] == 0)
                firstFailure[index] = message;
            failures[index]++;
        end
    endfunction

    // What the outputs showed at each falling edge after release
    int   cycle = 0;
    int   released = -1;
    int   validCycles[$];
    int   readings[$];
    int   rotCycles[$];
    logic lastValid = 1'b0;
    logic lastRot = 1'b0;

    always @(posedge clk) cycle++;

    always @(negedge clk) begin
        // Icarus 13's $isunknown is unreliable, so reduce instead
        check("outputs_known", ^{dout, valid, rot} !== 1'bx,
              $sformatf("unknown output at cycle %0d: dout %b, valid %b, rot %b", cycle, dout, valid, rot));
        if (released >= 0) begin
            check("valid_one_clock", !(valid && lastValid),
                  $sformatf("valid high on two clocks in a row at cycle %0d", cycle));
            if (valid) begin
                validCycles.push_back(cycle);
                readings.push_back(dout);
            end
            if (rot !== lastRot)
                rotCycles.push_back(cycle);
        end
        lastValid = valid;
        lastRot = rot;
    end

    // DIR square wave, switching between clock edges
    always begin
        wait (released >= 0);
        repeat (DIR_HALF_PERIOD) @(posedge clk);
        #(0.3 * PERIOD);
        dir = !dir;
    end

    bit found;

    initial begin
        // Reset goes from X to 0 at time 0, so that every flop sees it
        rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check("reset_outputs_zero", dout === 13'd0 && valid === 1'b0 && rot === 1'b0,
                  $sformatf("during reset: dout %b, valid %b, rot %b", dout, valid, rot));
        end
        #(0.2 * PERIOD);
        rst_n = 1'b1;
        released = cycle;

        // The first window is not reported, then two are
        while (validCycles.size() < 2 && cycle < released + 3 * WINDOW + REPORT_DELAY + 10)
            @(negedge clk);

        check("first_window_skipped", validCycles.size() > 0
              && validCycles[0] - released >= 2 * WINDOW + REPORT_DELAY - 1 && validCycles[0] - released <= 2 * WINDOW + REPORT_DELAY + 3,
              $sformatf("first report %0d clocks after reset",
                        validCycles.size() > 0 ? validCycles[0] - released : -1));
        check("raw_count", readings.size() == 2, $sformatf("%0d reports, not 2", readings.size()));
        foreach (readings[i])
            check("raw_count", readings[i] == EDGES_PER_WINDOW,
                  $sformatf("window %0d read %0d, not %0d", i, readings[i], EDGES_PER_WINDOW));
        check("valid_period", validCycles.size() == 2 && validCycles[1] - validCycles[0] == WINDOW,
              $sformatf("%0d reports, %0d clocks apart", validCycles.size(),
                        validCycles.size() == 2 ? validCycles[1] - validCycles[0] : -1));
        foreach (validCycles[i]) begin
            found = 1'b0;
            foreach (rotCycles[j])
                found |= rotCycles[j] == validCycles[i] - REPORT_DELAY - WINDOW / 2;
            check("rot_half_window", found,
                  $sformatf("no rot toggle %0d clocks before the report at %0d", WINDOW / 2 + REPORT_DELAY, validCycles[i]));
        end

        for (int i = 0; i < CHECKS; i++) begin
            if (checked[i] == 0)
                $display("check %s fail: never checked", names[i]);
            else if (failures[i] == 0)
                $display("check %s pass", names[i]);
            else
                $display("check %s fail: %s", names[i], firstFailure[i]);
        end
        $display("done");
        $finish;
    end

endmodule

// Reset test of thermo_ctrl: every output bit known during reset and after it

`timescale 1ns / 1ps

module reset_tb;

    localparam int WINDOW = 40;
    localparam real PERIOD = 1000.0;
    localparam int BITS = 15;

    logic        clk = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n;
    logic        dir = 1'b0;
    logic [6:0]  trim = 7'd76;
    logic [11:0] offset = 12'd3;

    wire [12:0] dout;
    wire        valid, rot;

    thermo_ctrl #(.WINDOW_CYCLES(WINDOW)) dut (
        .clk, .rst_n, .dir, .trim, .offset, .dout, .valid, .rot
    );

    // Reset falls from unknown at time 0, so the flops see an edge
    initial rst_n = 1'b0;

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    // DIR toggles every 3 clocks once the clock runs
    always @(posedge clk) begin
        #(0.3 * PERIOD);
        if (rst_n && $time % (3 * PERIOD) < PERIOD)
            dir = !dir;
    end

    // Checks and unknown results of each output bit, dout[0] to dout[12], valid, rot
    int  checks [BITS];
    int  unknowns [BITS];
    bit  watching = 1'b0;

    // Icarus 13's $isunknown is unreliable, so each bit is reduced with XOR,
    // which gives x for an x or a z
    task automatic checkBits();
        logic [BITS-1:0] outputs = {rot, valid, dout};
        for (int i = 0; i < BITS; i++) begin
            checks[i]++;
            if ((^outputs[i]) === 1'bx)
                unknowns[i]++;
        end
    endtask

    // Every change of an output once reset has acted, and every clock edge
    always @(dout or valid or rot) if (watching) checkBits();
    always @(clk) if (watching) checkBits();

    function automatic string bitName(int index);
        if (index < 13)
            return $sformatf("dout[%0d]", index);
        if (index == 13)
            return "valid";
        return "rot";
    endfunction

    // Reports after release, so that DOUT and VALID are seen changing
    int reports = 0;
    always @(posedge valid) reports++;

    initial begin
        // Reset before any clock edge, then with the clock running
        #1;
        watching = 1'b1;
        checkBits();
        #(2.2 * PERIOD);
        clock_running = 1'b1;
        repeat (5) @(negedge clk);

        // Three windows after release and the 15 clocks of the product, so
        // that two reports go out
        rst_n = 1'b1;
        repeat (3 * WINDOW + 25) @(negedge clk);

        // Reset again in mid-window, and release once more
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (WINDOW) @(negedge clk);

        $display("reset bits");
        for (int i = 0; i < BITS; i++)
            $display("bit %s checks %0d unknown %0d", bitName(i), checks[i], unknowns[i]);
        $display("reports %0d", reports);
        $display("end of reset bits");
        $finish;
    end

endmodule

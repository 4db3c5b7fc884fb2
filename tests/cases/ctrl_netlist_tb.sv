// Readings of a synthesized thermo_ctrl with 16-clock windows, for the test to compare

`timescale 1ns / 1ps

module ctrl_netlist_tb;

    localparam real PERIOD = 1000.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dir = 1'b0;
    logic        toggling = 1'b0;
    logic [11:0] offset;

    wire [12:0] dout;
    wire        valid, rot;

    thermo_ctrl dut (.clk, .rst_n, .dir, .trim(7'd0), .offset, .dout, .valid, .rot);

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) begin
        #(0.3 * PERIOD);
        if (toggling)
            dir = !dir;
    end

    // No DIR edge gives count 0, and one each clock gives 16
    int offsets[$];

    task automatic readings(int count);
        toggling = count > 0;
        offset = 12'(offsets[0]);
        // A report shows 15 clocks after its window, so the window that was
        // running at the change reports second
        repeat (2) @(posedge valid);
        foreach (offsets[i]) begin
            offset = 12'(offsets[i]);
            @(posedge valid);
            @(negedge clk);
            $display("reading count %0d offset %0d dout %0d", count, offsets[i], $signed(dout));
        end
    endtask

    initial rst_n = 1'b0;

    initial begin
        #(2.2 * PERIOD);
        rst_n = 1'b1;
        offsets = '{1, 3, 100, 340, 1000, 2000, 3000, 4094, 4095, 0};
        readings(0);
        offsets = '{1, 10, 16, 0};
        readings(16);
        $display("done");
        $finish;
    end

endmodule

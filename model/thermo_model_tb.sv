// Converter model with thermo_ctrl, driven by a job file
//
// usage: vvp IMAGE +parameters=FILE +jobs=FILE
// Job lines: "conversion CELSIUS TRIM OFFSET WINDOWS" prints each reported
// DOUT as "dout JOB VALUE"; "frequency CELSIUS TRIM ROT PERIODS" holds ROT and
// prints "frequency JOB HERTZ" over whole DIR periods.

`timescale 1ns / 1ps

module thermo_model_tb;

    localparam real CLOCK_PERIOD = 1000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  trim = 7'd76;
    logic [11:0] offset = '0;
    logic        held_rot = 1'b0;
    bit          hold_rot = 1'b0;

    wire        dir, valid, logic_rot;
    wire [12:0] dout;
    wire        model_rot = hold_rot ? held_rot : logic_rot;

    thermo_converter_model converter (.trim, .rot(model_rot), .dir);

    thermo_ctrl logic_core (
        .clk, .rst_n, .dir, .trim, .offset, .dout, .valid, .rot(logic_rot)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    task automatic next_report();
        do @(posedge clk); while (!valid);
    endtask

    task automatic conversion(input int job, input int windows, input bit restarted);
        int reported = 0;
        // A window that straddles a change is dropped, unless the logic has
        // restarted on a new TRIM and drops it itself.
        if (!restarted) next_report();
        while (reported < windows) begin
            next_report();
            $display("dout %0d %0d", job, $signed(dout));
            reported++;
        end
    endtask

    task automatic frequency(input int job, input int periods);
        realtime first;
        repeat (3) @(posedge dir);
        first = $realtime;
        repeat (periods) @(posedge dir);
        $display("frequency %0d %.9e", job, periods / (($realtime - first) * 1e-9));
    endtask

    initial begin
        logic [8*256-1:0] parameters, jobs;
        logic [8*24-1:0] kind;
        int file, count, job, code, word, number;
        real celsius;
        bit restarted;

        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model: no +parameters");
        if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "model: no +jobs");
        converter.load_parameters(parameters);

        file = $fopen(jobs, "r");
        if (file == 0) $fatal(1, "model: can't open %s", jobs);

        #(2.5 * CLOCK_PERIOD) rst_n = 1'b1;
        restarted = 1'b1;
        job = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", kind);
            if (count != 1) break;
            count = $fscanf(file, "%f %d %d %d", celsius, code, word, number);
            if (count != 4) $fatal(1, "model: bad job %0d in %s", job, jobs);
            converter.set_temperature(celsius);
            if (code != trim) restarted = 1'b1;
            trim = code;
            if (kind == "conversion") begin
                hold_rot = 1'b0;
                offset = word;
                conversion(job, number, restarted);
            end else if (kind == "frequency") begin
                held_rot = word[0];
                hold_rot = 1'b1;
                frequency(job, number);
                hold_rot = 1'b0;
                restarted = 1'b0;
                // The logic's window ran on while ROT was held
                next_report();
            end else begin
                $fatal(1, "model: unknown job %s", kind);
            end
            restarted = 1'b0;
            job++;
        end
        $fclose(file);
        $display("done %0d", job);
        $finish;
    end

endmodule

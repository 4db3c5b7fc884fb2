// thermo_ctrl counts both edges of the integrator direction (dir) over windows
// of WINDOW_CYCLES clocks and toggles rot halfway through each window. At a
// window's end it presents dout = count - offset with valid high for one clock,
// and the next window starts on the same clock. The first window after reset or
// after a trim change, which restarts the window, is not reported. A curvature
// correction will be added at the marked place, and it must be bypassed while
// offset is 0 so that dout stays the raw count that the trim procedure reads.

module thermo_ctrl #(
    parameter int WINDOW_CYCLES = 20000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dir,
    input  logic [6:0]  trim,
    input  logic [11:0] offset,
    output logic [12:0] dout,
    output logic        valid,
    output logic        rot
);

    localparam int CYCLE_BITS = $clog2(WINDOW_CYCLES);
    localparam int HALF_CYCLES = WINDOW_CYCLES / 2;
    localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(WINDOW_CYCLES - 1);
    localparam logic [CYCLE_BITS-1:0] MIDDLE_CYCLE = CYCLE_BITS'(HALF_CYCLES - 1);
    localparam logic [11:0] COUNT_MAX = 12'd4095;

    logic                  dir_meta, dir_sync, dir_last;
    logic [6:0]            trim_meta, trim_sync;
    logic [CYCLE_BITS-1:0] cycle;
    logic [11:0]           count;
    logic                  skip_window;

    logic        dir_edge, trim_changed, window_end;
    logic [11:0] count_next;
    logic [12:0] difference, reading;

    // Synchronizers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dir_meta  <= 1'b0;
            dir_sync  <= 1'b0;
            dir_last  <= 1'b0;
            trim_meta <= '0;
            trim_sync <= '0;
        end else begin
            dir_meta  <= dir;
            dir_sync  <= dir_meta;
            dir_last  <= dir_sync;
            trim_meta <= trim;
            trim_sync <= trim_meta;
        end
    end

    assign dir_edge   = dir_sync ^ dir_last;
    assign window_end = cycle == LAST_CYCLE;

    // The trim synchronizer leaves reset at 0, so a nonzero trim restarts the
    // first window two clocks after reset. That window is never reported.
    assign trim_changed = trim_meta != trim_sync;

    // An edge seen on the last clock of a window belongs to that window.
    assign count_next = (count == COUNT_MAX) ? COUNT_MAX : count + 12'(dir_edge);

    // Reading
    assign difference = {1'b0, count_next} - {1'b0, offset};

    // Curvature correction goes here, bypassed while offset is 0
    assign reading = difference;

    // Window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            count       <= '0;
            skip_window <= 1'b1;
            dout        <= '0;
            valid       <= 1'b0;
            rot         <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (cycle == MIDDLE_CYCLE)
                rot <= !rot;

            if (trim_changed) begin
                cycle       <= '0;
                count       <= '0;
                skip_window <= 1'b1;
            end else if (window_end) begin
                cycle       <= '0;
                count       <= '0;
                skip_window <= 1'b0;
                if (!skip_window) begin
                    dout  <= reading;
                    valid <= 1'b1;
                end
            end else begin
                cycle <= cycle + 1'b1;
                count <= count_next;
            end
        end
    end

endmodule

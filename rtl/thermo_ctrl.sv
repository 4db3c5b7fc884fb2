// thermo_ctrl counts both edges of the integrator direction (dir) over windows
// of WINDOW_CYCLES clocks and toggles rot halfway through each window. At a
// window's end it registers D = count - offset and starts the next window on
// the same clock, and one clock later it presents dout = D + round(K*D*(D - 340)),
// K = K_NUMERATOR / 2**K_SHIFT, with valid high for one clock. The correction is
// bypassed while offset is 0, so that dout is the raw count that the trim
// procedure reads. The first window after reset or after a trim change, which
// restarts the window, is never reported.

module thermo_ctrl #(
    parameter int WINDOW_CYCLES = 20000,
    // Placeholder curvature constant until the converter model sets it
    parameter int K_NUMERATOR = -150,
    parameter int K_SHIFT = 20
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

    // D spans -4095 to 4095 and D - 340 needs 14 bits, so D*(D - 340) takes
    // 27. Any K_NUMERATOR within +-2**15 takes 17, and the scaled product 44.
    localparam int PRODUCT_BITS = 27;
    localparam int SCALED_BITS = 44;
    localparam logic signed [16:0] K_VALUE = 17'(K_NUMERATOR);
    localparam logic signed [SCALED_BITS-1:0] ROUNDING =
        K_SHIFT > 0 ? SCALED_BITS'(64'd1 << (K_SHIFT - 1)) : '0;
    localparam logic signed [SCALED_BITS-1:0] DOUT_MAX = SCALED_BITS'(4095);
    localparam logic signed [SCALED_BITS-1:0] DOUT_MIN = SCALED_BITS'(-4096);

    if (K_NUMERATOR < -32768 || K_NUMERATOR > 32768 || K_SHIFT < 0 || K_SHIFT > 40) begin : bad_constant
        $error("K_NUMERATOR must lie within +-2**15 and K_SHIFT within 0 to 40");
    end

    logic                  dir_meta, dir_sync, dir_last;
    logic [6:0]            trim_meta, trim_sync, trim_last;
    logic [CYCLE_BITS-1:0] cycle;
    logic [11:0]           count;
    logic                  skip_window;
    logic signed [12:0]    reading;
    logic                  bypass, report;

    logic                          dir_edge, trim_changed, window_end;
    logic [11:0]                   count_next;
    logic [12:0]                   difference;
    logic signed [13:0]            distance;
    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [SCALED_BITS-1:0] scaled, correction, corrected;
    logic [12:0]                   result;

    // Synchronizers. The flow's constraints false-path dir and trim to
    // dir_meta and trim_meta by name, and only the second stage reads them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dir_meta  <= 1'b0;
            dir_sync  <= 1'b0;
            dir_last  <= 1'b0;
            trim_meta <= '0;
            trim_sync <= '0;
            trim_last <= '0;
        end else begin
            dir_meta  <= dir;
            dir_sync  <= dir_meta;
            dir_last  <= dir_sync;
            trim_meta <= trim;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
        end
    end

    assign dir_edge   = dir_sync ^ dir_last;
    assign window_end = cycle == LAST_CYCLE;

    // The trim stages leave reset at 0, so a nonzero trim restarts the first
    // window three clocks after reset. That window is never reported.
    assign trim_changed = trim_sync != trim_last;

    // An edge seen on the last clock of a window belongs to that window.
    assign count_next = (count == COUNT_MAX) ? COUNT_MAX : count + 12'(dir_edge);
    assign difference = {1'b0, count_next} - {1'b0, offset};

    // Curvature correction. The arithmetic shift rounds half up for either
    // sign, so a negative product rounds as floor(x + 1/2) and not toward 0.
    assign distance   = 14'(reading) - 14'sd340;
    assign product    = PRODUCT_BITS'(reading) * PRODUCT_BITS'(distance);
    assign scaled     = SCALED_BITS'(product) * SCALED_BITS'(K_VALUE);
    assign correction = (scaled + ROUNDING) >>> K_SHIFT;
    assign corrected  = SCALED_BITS'(reading) + correction;

    assign result = bypass                ? reading :
                    corrected > DOUT_MAX  ? 13'h0fff :
                    corrected < DOUT_MIN  ? 13'h1000 :
                                            corrected[12:0];

    // Window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            count       <= '0;
            skip_window <= 1'b1;
            reading     <= '0;
            bypass      <= 1'b0;
            report      <= 1'b0;
            dout        <= '0;
            valid       <= 1'b0;
            rot         <= 1'b0;
        end else begin
            report <= 1'b0;
            valid  <= report;
            if (report)
                dout <= result;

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
                    reading <= difference;
                    bypass  <= offset == '0;
                    report  <= 1'b1;
                end
            end else begin
                cycle <= cycle + 1'b1;
                count <= count_next;
            end
        end
    end

endmodule

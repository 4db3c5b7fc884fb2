// thermo_ctrl counts both edges of the integrator direction (dir) over windows
// of WINDOW_CYCLES clocks and toggles rot halfway through each window. At a
// window's end it registers D = count - offset and starts the next window on
// the same clock. A shift-and-add multiplier then forms K*D*(D - 340) over
// PRODUCT_STEPS clocks, and dout = D + round(K*D*(D - 340)) appears with valid
// high for one clock, K = K_NUMERATOR / 2**K_SHIFT. The correction is bypassed
// while offset is 0, so that dout is the raw count that the trim procedure
// reads. The first window after reset or after a trim change, which restarts
// the window, is never reported.

module thermo_ctrl #(
    parameter int WINDOW_CYCLES = 20000,
    // Curvature of the converter model at tt (make curvature), as a small
    // numerator so that K*D costs one adder
    parameter int K_NUMERATOR = 5,
    parameter int K_SHIFT = 17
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

    // D spans -4095 to 4095 and D - 340 needs 14 bits. K*D takes 13 bits more
    // than the numerator's magnitude, and the product 14 bits more than that.
    localparam int NUMERATOR_BITS = $clog2((K_NUMERATOR < 0 ? -K_NUMERATOR : K_NUMERATOR) + 1) + 1;
    localparam int SCALED_BITS = 13 + NUMERATOR_BITS;
    localparam int PRODUCT_STEPS = 14;
    localparam int PRODUCT_BITS = SCALED_BITS + PRODUCT_STEPS;
    // Only the product's bits from K_SHIFT - 1 up reach the reading
    localparam int HALF_BITS = PRODUCT_BITS - K_SHIFT + 1;
    localparam int RESULT_BITS = (HALF_BITS > 13 ? HALF_BITS : 13) + 2;
    localparam logic [3:0] LAST_STEP = 4'(PRODUCT_STEPS - 1);
    localparam logic [3:0] DONE_STEP = 4'(PRODUCT_STEPS);
    localparam logic signed [RESULT_BITS-1:0] DOUT_MAX = RESULT_BITS'(4095);
    localparam logic signed [RESULT_BITS-1:0] DOUT_MIN = RESULT_BITS'(-4096);

    if (K_NUMERATOR < -32768 || K_NUMERATOR > 32768 || K_SHIFT < 1 || K_SHIFT > PRODUCT_BITS) begin : bad_constant
        $error("K_NUMERATOR must lie within +-2**15 and K_SHIFT within 1 and the product's width");
    end

    logic                  dir_meta, dir_sync, dir_last;
    logic [6:0]            trim_meta, trim_sync, trim_last;
    logic [CYCLE_BITS-1:0] cycle;
    logic [11:0]           count;
    logic                  skip_window;
    logic signed [12:0]    reading;
    logic                  bypass;
    logic [3:0]            step;
    logic                  busy;
    logic signed [PRODUCT_BITS-1:0] accumulator;

    logic                           dir_edge, trim_changed, window_end;
    logic [11:0]                    count_next;
    logic [12:0]                    difference;
    logic signed [13:0]             distance;
    logic signed [SCALED_BITS-1:0]  scaled;
    logic signed [SCALED_BITS:0]    partial;
    logic signed [HALF_BITS-1:0]    half;
    logic signed [RESULT_BITS-1:0]  correction, corrected;
    logic [12:0]                    result;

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

    // Curvature correction, one bit of D - 340 a clock from the least
    // significant. The accumulator holds the partial product above the bits
    // of the multiplier not yet used, and the sign bit's weight is subtracted.
    assign distance = 14'($signed(difference)) - 14'sd340;
    assign scaled   = SCALED_BITS'(reading) * SCALED_BITS'(K_NUMERATOR);
    assign partial  = accumulator[0] ? (step == LAST_STEP
                                            ? (SCALED_BITS+1)'($signed(accumulator[PRODUCT_BITS-1:PRODUCT_STEPS])) - (SCALED_BITS+1)'(scaled)
                                            : (SCALED_BITS+1)'($signed(accumulator[PRODUCT_BITS-1:PRODUCT_STEPS])) + (SCALED_BITS+1)'(scaled))
                                     : (SCALED_BITS+1)'($signed(accumulator[PRODUCT_BITS-1:PRODUCT_STEPS]));

    // The arithmetic shift rounds half up for either sign, so a negative
    // product rounds as floor(x + 1/2) and not toward 0.
    // floor(P / 2**K_SHIFT + 1/2) is floor((floor(P / 2**(K_SHIFT - 1)) + 1) / 2)
    assign half       = accumulator[PRODUCT_BITS-1:K_SHIFT-1];
    assign correction = (RESULT_BITS'(half) + RESULT_BITS'(1)) >>> 1;
    assign corrected  = RESULT_BITS'(reading) + correction;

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
            step        <= '0;
            busy        <= 1'b0;
            accumulator <= '0;
            dout        <= '0;
            valid       <= 1'b0;
            rot         <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (busy) begin
                accumulator <= {partial, accumulator[PRODUCT_STEPS-1:1]};
                step        <= step + 1'b1;
                if (step == LAST_STEP)
                    busy <= 1'b0;
            end else if (step == DONE_STEP) begin
                step  <= '0;
                dout  <= result;
                valid <= 1'b1;
            end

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
                    reading     <= difference;
                    bypass      <= offset == '0;
                    accumulator <= PRODUCT_BITS'({1'b0, distance});
                    step        <= '0;
                    busy        <= 1'b1;
                end
            end else begin
                cycle <= cycle + 1'b1;
                count <= count_next;
            end
        end
    end

endmodule

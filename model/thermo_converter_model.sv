// Real-number model of the converter: ladder, core, integrator and comparators.
// The integrator voltage moves in straight ramps between the two thresholds,
// each ramp ends one comparator delay after its crossing, and DIR follows the
// ramp direction. Every parameter comes from block simulations of one corner
// and mismatch sample, loaded from a file by load_parameters.

`timescale 1ns / 1ps

module thermo_converter_model (
    input  logic [6:0] trim,
    input  logic       rot,
    output logic       dir
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam int ORDER = 4;

    // Parameters
    real reference_current;
    real nominal_temperature;
    real ladder_first, ladder_second;
    real tap_resistance [0:127];
    real slope_factor [0:1];
    real offset_voltage [0:1];
    // Polynomials in T - T_nominal, ORDER coefficients each
    localparam int BIAS_CURRENT = 0;
    localparam int SOURCE_RATIO = 2;
    localparam int SINK_RATIO = 3;
    localparam int DELAY_HIGH = 4;
    localparam int DELAY_LOW = 6;
    localparam int POLYNOMIALS = 8;
    real coefficient [0:POLYNOMIALS*ORDER-1];
    real capacitance;
    real threshold_high, threshold_low;
    real rotation_time [0:1];

    real temperature = 27.0;
    bit  loaded = 1'b0;

    function automatic real polynomial(input int index, input real celsius);
        real rise = celsius - nominal_temperature;
        real sum = 0.0;
        for (int power = ORDER - 1; power >= 0; power--)
            sum = sum * rise + coefficient[index * ORDER + power];
        return sum;
    endfunction

    function automatic real sinh(input real x);
        return ($exp(x) - $exp(-x)) / 2.0;
    endfunction

    // Ladder: dV = I_REF R(T)
    function automatic real gate_difference(input int code, input real celsius);
        real rise = celsius - nominal_temperature;
        return reference_current * tap_resistance[code]
               * (1.0 + ladder_first * rise + ladder_second * rise * rise);
    endfunction

    // Core: I_OUT = I5 / (2 sinh(dV / n U_T)), dV with the path's offset
    function automatic real output_current(input int code, input real celsius, input int state);
        real thermal = BOLTZMANN * (celsius + KELVIN) / CHARGE;
        real difference = gate_difference(code, celsius) + offset_voltage[state];
        return polynomial(BIAS_CURRENT + state, celsius)
               / (2.0 * sinh(difference / (slope_factor[state] * thermal)));
    endfunction

    function automatic real source_current(input int code, input real celsius, input int state);
        return polynomial(SOURCE_RATIO, celsius) * output_current(code, celsius, state);
    endfunction

    function automatic real sink_current(input int code, input real celsius, input int state);
        return polynomial(SINK_RATIO, celsius) * output_current(code, celsius, state);
    endfunction

    function automatic real turn_delay(input bit rising, input real celsius, input int state);
        return polynomial((rising ? DELAY_HIGH : DELAY_LOW) + state, celsius);
    endfunction

    task automatic set_temperature(input real celsius);
        temperature = celsius;
    endtask

    // Parameter file: "value NAME X", "polynomial NAME C0 C1 C2 C3", "tap CODE OHMS",
    // and "# " comments
    task automatic load_parameters(input logic [8*256-1:0] path);
        int file, count, taps, index, polynomials;
        // Packed names, because Icarus can't case on a string variable
        logic [8*24-1:0] kind, name;
        logic [8*256-1:0] comment;
        real first, second, third, fourth;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: can't open %s", path);
        taps = 0;
        polynomials = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", kind);
            if (count != 1) break;
            if (kind == "value") begin
                count = $fscanf(file, "%s %f", name, value);
                if (count != 2) $fatal(1, "model: bad value line in %s", path);
                case (name)
                    "reference_current":   reference_current = value;
                    "nominal_temperature": nominal_temperature = value;
                    "ladder_first":        ladder_first = value;
                    "ladder_second":       ladder_second = value;
                    "slope_factor_0":      slope_factor[0] = value;
                    "slope_factor_1":      slope_factor[1] = value;
                    "offset_voltage_0":    offset_voltage[0] = value;
                    "offset_voltage_1":    offset_voltage[1] = value;
                    "capacitance":         capacitance = value;
                    "threshold_high":      threshold_high = value;
                    "threshold_low":       threshold_low = value;
                    "rotation_time_0":     rotation_time[0] = value;
                    "rotation_time_1":     rotation_time[1] = value;
                    default: $fatal(1, "model: unknown value %s", name);
                endcase
            end else if (kind == "polynomial") begin
                count = $fscanf(file, "%s %f %f %f %f", name, first, second, third, fourth);
                if (count != 5) $fatal(1, "model: bad polynomial line in %s", path);
                case (name)
                    "bias_current_0": index = BIAS_CURRENT;
                    "bias_current_1": index = BIAS_CURRENT + 1;
                    "source_ratio":   index = SOURCE_RATIO;
                    "sink_ratio":     index = SINK_RATIO;
                    "delay_high_0":   index = DELAY_HIGH;
                    "delay_high_1":   index = DELAY_HIGH + 1;
                    "delay_low_0":    index = DELAY_LOW;
                    "delay_low_1":    index = DELAY_LOW + 1;
                    default: $fatal(1, "model: unknown polynomial %s", name);
                endcase
                coefficient[index * ORDER] = first;
                coefficient[index * ORDER + 1] = second;
                coefficient[index * ORDER + 2] = third;
                coefficient[index * ORDER + 3] = fourth;
                polynomials++;
            end else if (kind == "tap") begin
                count = $fscanf(file, "%d %f", index, value);
                if (count != 2 || index < 0 || index > 127) $fatal(1, "model: bad tap line in %s", path);
                tap_resistance[index] = value;
                taps++;
            end else if (kind == "#") begin
                count = $fgets(comment, file);
            end else begin
                $fatal(1, "model: unknown line kind %s in %s", kind, path);
            end
        end
        $fclose(file);
        if (taps != 128) $fatal(1, "model: %0d taps in %s, not 128", taps, path);
        if (polynomials != POLYNOMIALS) $fatal(1, "model: %0d polynomials in %s, not %0d", polynomials, path, POLYNOMIALS);
        loaded = 1'b1;
    endtask

    // Integrator and comparators
    real voltage;
    bit  rising;
    bit  rotation_seen;
    real started, current, remaining;

    function automatic real ramp_current();
        return rising ? source_current(trim, temperature, rot)
                      : -sink_current(trim, temperature, rot);
    endfunction

    initial begin
        dir = 1'b1;
        wait (loaded);
        voltage = threshold_low;
        rising = 1'b1;

        forever begin
            // Each ramp ends one comparator delay after its threshold. An
            // offset that trips the comparator early makes the delay negative.
            current = ramp_current();
            remaining = ((rising ? threshold_high : threshold_low) - voltage) * capacitance / current
                        + turn_delay(rising, temperature, rot);
            if (remaining < 0.0) remaining = 0.0;
            started = $realtime;
            rotation_seen = 1'b0;

            fork : ramp
                #(remaining * 1e9);
                @(rot) rotation_seen = 1'b1;
            join_any
            disable ramp;

            voltage += current * ($realtime - started) * 1e-9 / capacitance;

            if (rotation_seen) begin
                // Each exchange unsettles the core, which adds the charge of
                // rotation_time of I_OUT to whichever ramp is running.
                current = ramp_current();
                voltage += current * rotation_time[rot] / capacitance;
            end else begin
                rising = !rising;
                dir = rising;
            end
        end
    end

endmodule

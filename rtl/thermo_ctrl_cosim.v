// thermo_ctrl with one input and one output vector for d_cosim
//
// The pins are packed here because vlnggen reorders separate ports.
// d_cosim takes each vector most significant bit first, so the instance
// lists offset[11] first on its input and rot first on its output.
//
//   in[0]      clk           out[12:0]  dout
//   in[1]      rst_n         out[13]    valid
//   in[2]      dir           out[14]    rot
//   in[9:3]    trim[6:0]
//   in[21:10]  offset[11:0]

module thermo_ctrl_cosim #(
    parameter WINDOW_CYCLES = 20000
) (
    input  [21:0] in,
    output [14:0] out
);

    thermo_ctrl #(
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) logic_core (
        .clk   (in[0]),
        .rst_n (in[1]),
        .dir   (in[2]),
        .trim  (in[9:3]),
        .offset(in[21:10]),
        .dout  (out[12:0]),
        .valid (out[13]),
        .rot   (out[14])
    );

endmodule

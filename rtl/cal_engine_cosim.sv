// Calibration engine packed into one input and one output vector for d_cosim.
`timescale 1ns/1ps

// The netlist connects to both vectors by position, MSB first, so this bit
// order must not change.
//   din  = {det, enable, clk}
//   dout = {ready, cal, code[4:0]}
module cal_engine_cosim (
    input  logic [2:0] din,
    output logic [6:0] dout
);

    cal_engine engine (
        .clk    (din[0]),
        .enable (din[1]),
        .det    (din[2]),
        .code   (dout[4:0]),
        .cal    (dout[5]),
        .ready  (dout[6])
    );

endmodule

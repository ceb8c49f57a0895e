// Two calibration engines, one for each pixel of the whole-pixel bench, packed for one d_cosim instance.
`timescale 1ns/1ps

// The netlist connects to both vectors by position, MSB first, so this bit
// order must not change.
//   din  = {det_copy, det, enable, clk}
//   dout = {ready_copy, cal_copy, code_copy[4:0], ready, cal, code[4:0]}
module cal_engine_pair_cosim (
    input  logic [3:0]  din,
    output logic [13:0] dout
);

    cal_engine engine (
        .clk    (din[0]),
        .enable (din[1]),
        .det    (din[2]),
        .code   (dout[4:0]),
        .cal    (dout[5]),
        .ready  (dout[6])
    );

    cal_engine engine_copy (
        .clk    (din[0]),
        .enable (din[1]),
        .det    (din[3]),
        .code   (dout[11:7]),
        .cal    (dout[12]),
        .ready  (dout[13])
    );

endmodule

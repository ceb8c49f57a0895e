// Five calibration engines on one clock and enable, packed for one d_cosim instance.
`timescale 1ns/1ps

// The netlist connects to both vectors by position, MSB first, so this bit
// order must not change. A 56-bit output vector stalled d_cosim with Icarus
// at time zero, while 28 bits ran, so only the codes are brought out.
//   din  = {det[4:0], enable, clk}
//   dout = {code[4:0]} of engine 4 down to engine 0
module cal_engine_array_cosim (
    input  logic [6:0]  din,
    output logic [24:0] dout
);

    for (genvar n = 0; n < 5; n++) begin : engines
        logic cal_unused;
        logic ready_unused;

        cal_engine engine (
            .clk    (din[0]),
            .enable (din[1]),
            .det    (din[2 + n]),
            .code   (dout[5*n +: 5]),
            .cal    (cal_unused),
            .ready  (ready_unused)
        );
    end

endmodule

`timescale 1ns / 10ps

// d_cosim reorders single-bit ports, so the pins travel as one vector each way
module gibrel_logic_cosim (
    input  wire [8:0] din,
    output wire [7:0] dout
);

    gibrel_logic logic_block (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .test      (din[2]),
        .refgood   (din[3]),
        .flag_latch(din[4]),
        .code      (din[8:5]),
        .dac_code  (dout[3:0]),
        .flag      (dout[4]),
        .ready     (dout[5]),
        .sdo       (dout[6]),
        .done      (dout[7])
    );

endmodule

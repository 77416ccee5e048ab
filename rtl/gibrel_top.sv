`timescale 1ns / 10ps

module gibrel_top (
    input  wire       sensep,
    input  wire       sensen,
    input  wire       vref,
    input  wire       clk,
    input  wire [3:0] code,
    input  wire       test,
    input  wire       rst_n,
    output wire       flag,
    output wire       ready,
    output wire       sdo,
    output wire       done
);

    wire [3:0] dac_code;
    wire flag_latch;
    wire refgood;

    gibrel front_end (
        .sensep (sensep),
        .sensen (sensen),
        .vref   (vref),
        .clk    (clk),
        .code3  (dac_code[3]),
        .code2  (dac_code[2]),
        .code1  (dac_code[1]),
        .code0  (dac_code[0]),
        .flag   (flag_latch),
        .refgood(refgood)
    );

    gibrel_logic logic_block (
        .clk       (clk),
        .rst_n     (rst_n),
        .test      (test),
        .refgood   (refgood),
        .flag_latch(flag_latch),
        .code      (code),
        .dac_code  (dac_code),
        .flag      (flag),
        .ready     (ready),
        .sdo       (sdo),
        .done      (done)
    );

endmodule

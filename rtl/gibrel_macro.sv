`timescale 1ns / 10ps

// analog front end as a black box, without its vdd and vss pins
(* blackbox *)
module gibrel (
    input  wire sensep,
    input  wire sensen,
    input  wire vref,
    input  wire clk,
    input  wire code3,
    input  wire code2,
    input  wire code1,
    input  wire code0,
    output wire flag,
    output wire refgood
);
endmodule

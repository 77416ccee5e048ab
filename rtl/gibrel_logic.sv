`timescale 1ns / 10ps

module gibrel_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       refgood,
    input  logic       flag_latch,
    input  logic [3:0] code,
    output logic [3:0] dac_code,
    output logic       flag,
    output logic       ready,
    output logic       sdo,
    output logic       done
);

    logic gate;
    logic gated_clk;
    logic [1:0] reset_stages;
    logic reset_n;
    logic test_sync;
    logic busy;
    logic [3:0] sequencer_code;

    // clock gate
    // the raw test pin restarts the clock at once, since its synchroniser needs edges to see it
    assign gate = test | test_sync | busy | ~ready;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(gate)
    );

    // reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_stages <= '0;
        else
            reset_stages <= {reset_stages[0], 1'b1};

    assign reset_n = reset_stages[1];

    gibrel_ready ready_count (
        .clk    (gated_clk),
        .reset_n(reset_n),
        .refgood(refgood),
        .ready  (ready)
    );

    gibrel_seq sequencer (
        .clk      (gated_clk),
        .reset_n  (reset_n),
        .test     (test),
        .ready    (ready),
        .flag     (flag_latch),
        .code     (sequencer_code),
        .test_sync(test_sync),
        .busy     (busy),
        .sdo      (sdo),
        .done     (done)
    );

    // flag gated by ready
    sg13g2_and2_1 flag_gate (
        .X(flag),
        .A(flag_latch),
        .B(ready)
    );

    // dac code select
    // the raw test and rst_n pins drop the select at once, ahead of the synchronised state
    assign dac_code = (busy & test & rst_n) ? sequencer_code : code;

endmodule

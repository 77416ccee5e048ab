`timescale 1ns / 10ps

module gibrel_ready #(
    // the reference settles from 10/11 to 1 % of vref / rvi up to 484 ns after the detector rises (start-up bench,
    // ff_hot); 128 edges and the two of the synchroniser give at least 516 ns, which leaves three edges for one decision
    parameter int READY_EDGES = 128
) (
    input  logic clk,
    input  logic reset_n,
    input  logic refgood,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_EDGES + 1);

    logic clear_n;
    logic [1:0] refgood_stages;
    logic [COUNT_BITS-1:0] count;

    assign clear_n = refgood & reset_n;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            refgood_stages <= '0;
            count <= '0;
            ready <= 1'b0;
        end else begin
            refgood_stages <= {refgood_stages[0], 1'b1};
            if (refgood_stages[1] && !ready) begin
                if (count == COUNT_BITS'(READY_EDGES - 1))
                    ready <= 1'b1;
                else
                    count <= count + 1'b1;
            end
        end

endmodule

`timescale 1ns / 1ps

module seq_reset;

    localparam realtime PERIOD = 4.0;
    localparam realtime STROBE_LEAD = 0.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic refgood = 1'b0;
    logic flag_latch = 1'b0;
    logic [3:0] code = 4'b1010;
    wire [3:0] dac_code;
    wire flag;
    wire ready;
    wire sdo;
    wire done;

    gibrel_logic dut (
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

    int ready_edges;
    logic [7:0] unknown = '0;
    bit checking = 1'b0;

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // outputs strobed ahead of every rising edge once the first edge has passed in reset
    always @(posedge clk) begin
        logic [7:0] outputs;
        #(PERIOD - STROBE_LEAD);
        outputs = {dac_code, flag, ready, sdo, done};
        if (checking)
            for (int i = 0; i < 8; i++)
                if ($isunknown(outputs[i]) && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    $display("unknown output bit %0d of {dac_code, flag, ready, sdo, done} at %0.1f ns", i, $realtime);
                end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
`ifdef NETLIST
        ready_edges = `READY_EDGES;
`else
        ready_edges = dut.ready_count.READY_EDGES;
`endif

        // reset from power-up, refgood low
        @(posedge clk);
        checking = 1'b1;
        cycles(8);
        @(negedge clk);
        rst_n = 1'b1;
        cycles(8);

        // refgood up and the count ended
        @(negedge clk);
        refgood = 1'b1;
        cycles(ready_edges + 8);
        if (ready !== 1'b1)
            $display("ready %b after the count", ready);

        // a read-out with the flag low, then back to normal mode
        test = 1'b1;
        wait (done === 1'b1);
        cycles(4);
        test = 1'b0;
        cycles(8);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("seq_reset timed out");
        $finish;
    end

endmodule

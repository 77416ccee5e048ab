`timescale 1ns / 1ps

module seq_bench;

    localparam realtime PERIOD = 4.0;
    localparam realtime STROBE_LEAD = 0.5;
    localparam realtime LATCH_DELAY = 1.0;
    localparam real LAG_NS = 32.3;
    localparam real STEP_RESIDUAL_MV = 0.25;
    localparam int TIMEOUT_EDGES = 3000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic refgood = 1'b0;
    logic flag_latch = 1'b0;
    logic [3:0] code = 4'd5;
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

    int failures = 0;
    int load_edges;
    int step_edges;
    int ready_edges;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // front end model
    // the threshold that the comparator sees follows dac_code with the divided node's lag at ss_cold
    real shunt_mv = 0.0;
    real offset_mv = 0.0;
    real seen_mv = 45.0;
    real target_mv = 45.0;
    realtime seen_time = 0.0;
    logic [3:0] pattern = 4'b1111;
    int decisions = 0;

    function automatic real threshold_mv(input logic [3:0] value);
        return 20.0 + 5.0 * value;
    endfunction

    task automatic follow_lag();
        seen_mv = target_mv + (seen_mv - target_mv) * $exp(-($realtime - seen_time) / LAG_NS);
        seen_time = $realtime;
    endtask

    always @(dac_code) begin
        follow_lag();
        if (!$isunknown(dac_code))
            target_mv = threshold_mv(dac_code);
    end

    always @(posedge clk) begin
        logic decision;
        follow_lag();
        decision = (shunt_mv > seen_mv + offset_mv) && pattern[decisions % 4];
        decisions++;
        flag_latch <= #(LATCH_DELAY) decision;
    end

    // tester
    // sdo is strobed just ahead of each rising clk edge; a 1 starts a frame of five bits
    int frames = 0;
    int frame_position = -1;
    logic [4:0] frame_bits;
    logic [4:0] last_frame;
    bit sdo_checked = 1'b0;

    always @(posedge clk) begin
        #(PERIOD - STROBE_LEAD);
        if (sdo_checked && $isunknown(sdo))
            fail("sdo unknown");
        if (frame_position < 0) begin
            if (sdo === 1'b1)
                frame_position = 0;
        end else begin
            frame_bits = {frame_bits[3:0], sdo === 1'b1};
            frame_position++;
            if (frame_position == 5) begin
                last_frame = frame_bits;
                frames++;
                frame_position = -1;
            end
        end
    end

    // gated clock edges
    int gated_edges = 0;

    always @(posedge dut.gated_clk)
        gated_edges++;

    // flag is gated by ready
    always @(flag or ready)
        #0.05 if (flag === 1'b1 && ready !== 1'b1)
            fail("flag high while ready is low");

    // code steps
    // a step from a code below 15 must come exactly the step wait plus four samples after the last one, and
    // a step from code 15 no earlier than the load wait plus four samples
    logic [3:0] last_dac_code;
    int edges_since_step = 0;

    always @(posedge clk) begin
        #(STROBE_LEAD);
        edges_since_step++;
        if (dac_code !== last_dac_code) begin
            if (test && rst_n && !$isunknown(last_dac_code) && last_dac_code != 4'd0
                    && dac_code == last_dac_code - 4'd1) begin
                if (last_dac_code < 4'd15 && edges_since_step != step_edges + 4)
                    fail($sformatf("step from code %0d to %0d after %0d edges, expected %0d",
                        last_dac_code, dac_code, edges_since_step, step_edges + 4));
                if (last_dac_code == 4'd15 && edges_since_step < load_edges + 4)
                    fail($sformatf("step from code 15 after %0d edges, expected at least %0d",
                        edges_since_step, load_edges + 4));
            end
            last_dac_code = dac_code;
            edges_since_step = 0;
        end
    end

    // helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_stopped(input string where, input int window);
        int start = gated_edges;
        cycles(window);
        if (gated_edges != start)
            fail($sformatf("%s: gated clock ran %0d edges in %0d cycles", where, gated_edges - start, window));
    endtask

    task automatic expect_pins(input string where);
        #0.1;
        if (dac_code !== code)
            fail($sformatf("%s: dac_code %b does not follow the code pins %b", where, dac_code, code));
    endtask

    task automatic wait_code(input logic [3:0] value);
        int count = 0;
        while (dac_code !== value && count < TIMEOUT_EDGES) begin
            @(posedge clk);
            count++;
        end
        #(STROBE_LEAD);
        if (dac_code !== value)
            fail($sformatf("dac_code never reached %0d", value));
    endtask

    task automatic wait_done(input string where);
        int count = 0;
        while (done !== 1'b1 && count < TIMEOUT_EDGES) begin
            @(posedge clk);
            count++;
        end
        if (done !== 1'b1)
            fail($sformatf("%s: no done after %0d edges", where, TIMEOUT_EDGES));
    endtask

    // leaving test mode: the DAC follows the pins at once, the clock runs until idle, then stops
    task automatic leave_test(input string where);
        int start;
        @(negedge clk);
        #0.7;
        test = 1'b0;
        start = gated_edges;
        expect_pins(where);
        cycles(8);
        if (gated_edges == start)
            fail($sformatf("%s: gated clock stopped before the sequencer went idle", where));
        if (gated_edges - start > 4)
            fail($sformatf("%s: gated clock ran %0d edges after test fell", where, gated_edges - start));
        if (done !== 1'b0 || sdo !== 1'b0)
            fail($sformatf("%s: done %b sdo %b after test fell", where, done, sdo));
        if (ready === 1'b1)
            expect_stopped(where, 20);
        expect_pins(where);
    endtask

    task automatic readout(input string where, input bit trip, input logic [3:0] expected);
        int start = frames;
        test = 1'b1;
        wait_done(where);
        cycles(2);
        if (frames != start + 1)
            fail($sformatf("%s: %0d frames on sdo, expected 1", where, frames - start));
        else if (last_frame !== {trip, expected})
            fail($sformatf("%s: read trip %b code %0d, expected trip %b code %0d",
                where, last_frame[4], last_frame[3:0], trip, expected));
        cycles(10);
        if (done !== 1'b1)
            fail($sformatf("%s: done not held while test is high", where));
        if (sdo !== 1'b0)
            fail($sformatf("%s: sdo high after the frame", where));
        leave_test(where);
    endtask

    task automatic force_shunt(input real value, input real offset);
        shunt_mv = value;
        offset_mv = offset;
    endtask

    task automatic check_ready_count(input string where);
        int count = 0;
        @(negedge clk);
        #0.3;
        refgood = 1'b1;
        while (ready !== 1'b1 && count < 10 * ready_edges) begin
            @(posedge clk);
            count++;
            #0.1;
        end
        if (count != ready_edges + 2)
            fail($sformatf("%s: ready rose %0d edges after refgood, expected %0d", where, count, ready_edges + 2));
    endtask

    real offsets[3] = '{0.0, 2.0, -2.0};

    initial begin
        string where;
        int start;

`ifdef NETLIST
        load_edges = `LOAD_EDGES;
        step_edges = `STEP_EDGES;
        ready_edges = `READY_EDGES;
`else
        load_edges = dut.sequencer.LOAD_EDGES;
        step_edges = dut.sequencer.STEP_EDGES;
        ready_edges = dut.ready_count.READY_EDGES;
`endif

        // power-up reset
        force_shunt(200.0, 0.0);
        cycles(4);
        @(negedge clk);
        rst_n = 1'b1;
        sdo_checked = 1'b1;
        cycles(50);
        if (ready !== 1'b0 || flag !== 1'b0)
            fail($sformatf("ready %b flag %b with refgood low", ready, flag));
        if (flag_latch !== 1'b1)
            fail("model: flag_latch low with the shunt above every threshold");

        // ready count
        check_ready_count("first refgood");
        #0.1;
        if (flag !== 1'b1)
            fail("flag low after ready with flag_latch high");
        cycles(5);
        #0.7;
        refgood = 1'b0;
        #0.1;
        if (ready !== 1'b0 || flag !== 1'b0)
            fail($sformatf("refgood low: ready %b flag %b, expected both low at once", ready, flag));
        cycles(10);
        check_ready_count("second refgood");

        // idle in normal mode: clock stopped, DAC follows the pins
        cycles(5);
        expect_stopped("idle with ready high", 100);
        for (int value = 0; value < 16; value++) begin
            code = 4'(value);
            expect_pins("normal mode");
        end
        code = 4'd0;
        expect_pins("normal mode");

        // test raised after ready, clock gated off before
        force_shunt(threshold_mv(4'd7) + 2.5, 0.0);
        expect_stopped("before test", 20);
        readout("test raised after ready", 1'b1, 4'd7);

        // read-out across the range with the model's offset
        foreach (offsets[i]) begin
            force_shunt(threshold_mv(4'd0) + offsets[i] - 2.5, offsets[i]);
            readout($sformatf("below range, offset %0.1f mV", offsets[i]), 1'b0, 4'd0);
            force_shunt(threshold_mv(4'd15) + offsets[i] + 10.0, offsets[i]);
            readout($sformatf("above range, offset %0.1f mV", offsets[i]), 1'b1, 4'd15);
            for (int value = 0; value < 16; value++) begin
                force_shunt(threshold_mv(4'(value)) + offsets[i] + 2.5, offsets[i]);
                readout($sformatf("code %0d, offset %0.1f mV", value, offsets[i]), 1'b1, 4'(value));
            end
        end

        // just either side of each threshold: the step wait leaves 0.25 mV of the 5 mV step, so the cases above
        // sit 0.1 mV beyond it, and a wait shorter by one time constant (0.68 mV left) reads the previous code
        for (int value = 1; value < 15; value++) begin
            force_shunt(threshold_mv(4'(value)) + STEP_RESIDUAL_MV + 0.1, 0.0);
            readout($sformatf("0.35 mV above code %0d", value), 1'b1, 4'(value));
            force_shunt(threshold_mv(4'(value)) - 0.1, 0.0);
            readout($sformatf("0.1 mV below code %0d", value), 1'b1, 4'(value - 1));
        end
        force_shunt(threshold_mv(4'd0) + STEP_RESIDUAL_MV + 0.1, 0.0);
        readout("0.35 mV above code 0", 1'b1, 4'd0);
        force_shunt(threshold_mv(4'd0) - 0.1, 0.0);
        readout("0.1 mV below code 0", 1'b0, 4'd0);

        // first step from the pins: code 0 to 15 is 75 mV, settled to 0.4 mV at the first sample
        code = 4'd0;
        force_shunt(threshold_mv(4'd15) + 0.5, 0.0);
        readout("0.5 mV above code 15 from pins at 0", 1'b1, 4'd15);
        force_shunt(threshold_mv(4'd15) - 0.5, 0.0);
        readout("0.5 mV below code 15 from pins at 0", 1'b1, 4'd14);

        // second read-out without reset
        code = 4'd9;
        force_shunt(threshold_mv(4'd3) + 2.5, 0.0);
        readout("first of two read-outs", 1'b1, 4'd3);
        force_shunt(threshold_mv(4'd11) + 2.5, 0.0);
        readout("second of two read-outs", 1'b1, 4'd11);

        // toggling flag
        force_shunt(200.0, 0.0);
        pattern = 4'b0101;
        readout("flag high on 2 of 4 edges, alternating", 1'b0, 4'd0);
        pattern = 4'b0011;
        readout("flag high on 2 of 4 edges, in pairs", 1'b0, 4'd0);
        pattern = 4'b1000;
        readout("flag high on 1 of 4 edges", 1'b0, 4'd0);
        pattern = 4'b1110;
        readout("flag high on 3 of 4 edges", 1'b1, 4'd15);
        pattern = 4'b1111;

        // ready rising late, after test is raised
        where = "ready rising late";
        code = 4'd2;
        @(negedge clk);
        refgood = 1'b0;
        force_shunt(threshold_mv(4'd10) + 2.5, 0.0);
        test = 1'b1;
        cycles(4);
        wait_code(4'd15);
        for (int edge_index = 0; edge_index < 200; edge_index++) begin
            @(posedge clk);
            #(STROBE_LEAD);
            if (dac_code !== 4'd15 || done !== 1'b0 || sdo !== 1'b0) begin
                fail($sformatf("%s: dac_code %0d done %b sdo %b while ready is low", where, dac_code, done, sdo));
                break;
            end
        end
        start = frames;
        check_ready_count(where);
        wait_done(where);
        cycles(2);
        if (frames != start + 1 || last_frame !== {1'b1, 4'd10})
            fail($sformatf("%s: %0d frames, last trip %b code %0d, expected trip 1 code 10",
                where, frames - start, last_frame[4], last_frame[3:0]));
        leave_test(where);

        // ready falling mid-sequence: restart from code 15
        where = "ready falling mid-sequence";
        force_shunt(threshold_mv(4'd3) + 2.5, 0.0);
        start = frames;
        test = 1'b1;
        wait_code(4'd8);
        cycles(20);
        #0.7;
        refgood = 1'b0;
        cycles(4);
        #(STROBE_LEAD);
        if (dac_code !== 4'd15)
            fail($sformatf("%s: dac_code %0d four edges after ready fell, expected 15", where, dac_code));
        cycles(30);
        #(STROBE_LEAD);
        if (dac_code !== 4'd15)
            fail($sformatf("%s: dac_code %0d while ready is low, expected 15", where, dac_code));
        check_ready_count(where);
        wait_done(where);
        cycles(2);
        if (frames != start + 1 || last_frame !== {1'b1, 4'd3})
            fail($sformatf("%s: %0d frames, last trip %b code %0d, expected trip 1 code 3",
                where, frames - start, last_frame[4], last_frame[3:0]));
        leave_test(where);

        // test dropped mid-sequence, then a full read-out without reset
        code = 4'd12;
        force_shunt(threshold_mv(4'd5) + 2.5, 0.0);
        start = frames;
        test = 1'b1;
        wait_code(4'd10);
        cycles(17);
        leave_test("test dropped mid-sequence");
        if (frames != start)
            fail("test dropped mid-sequence: a frame was shifted out");
        code = 4'd1;
        expect_pins("pins after test dropped");
        readout("read-out after test dropped", 1'b1, 4'd5);

        // rst_n pulsed mid-sequence
        where = "rst_n pulsed mid-sequence";
        code = 4'd6;
        force_shunt(threshold_mv(4'd4) + 2.5, 0.0);
        start = frames;
        test = 1'b1;
        wait_code(4'd9);
        cycles(23);
        #0.7;
        rst_n = 1'b0;
        expect_pins(where);
        if (ready !== 1'b0 || done !== 1'b0 || sdo !== 1'b0)
            fail($sformatf("%s: ready %b done %b sdo %b during reset", where, ready, done, sdo));
        cycles(5);
        expect_pins(where);
        @(negedge clk);
        rst_n = 1'b1;
        wait_done(where);
        cycles(2);
        if (frames != start + 1 || last_frame !== {1'b1, 4'd4})
            fail($sformatf("%s: %0d frames, last trip %b code %0d, expected trip 1 code 4",
                where, frames - start, last_frame[4], last_frame[3:0]));
        leave_test(where);

        // idle again after everything
        cycles(10);
        expect_stopped("idle at the end", 100);
        if (frame_position >= 0)
            fail("a frame was left open on sdo");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(20.0e6);
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

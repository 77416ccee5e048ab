`timescale 1ns / 10ps

module gibrel_seq #(
    // the divided node settles with 32.3 ns at ss_cold (24.2 at ff_hot), and each wait adds three edges for the
    // deciding edge and the flag synchroniser: 41 edges cover five time constants after code 15 is loaded from
    // anywhere, 25 edges three after a one-code step (0.25 mV left of its 5 mV)
    parameter int LOAD_EDGES = 44,
    parameter int STEP_EDGES = 28
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       test,
    input  logic       ready,
    input  logic       flag,
    output logic [3:0] code,
    output logic       test_sync,
    output logic       busy,
    output logic       sdo,
    output logic       done
);

    localparam int SAMPLES = 4;
    localparam int TRIP_VOTES = 3;
    localparam int FRAME_BITS = 6;
    localparam int COUNT_BITS = $clog2(LOAD_EDGES + SAMPLES);

    typedef enum logic [1:0] {
        IDLE,
        MEASURE,
        SHIFT,
        DONE
    } state_t;

    state_t state;
    logic [1:0] test_stages;
    logic [1:0] ready_stages;
    logic [1:0] flag_stages;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] votes;
    logic [2:0] total;
    logic [COUNT_BITS-1:0] settle;
    logic [COUNT_BITS-1:0] last_sample;
    logic [FRAME_BITS-1:0] frame;
    logic ready_sync;
    logic flag_sync;
    logic trip;

    // synchronisers
    // ready falls asynchronously, so the sequencer sees it through two stages as well
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_stages <= '0;
            ready_stages <= '0;
            flag_stages <= '0;
        end else begin
            test_stages <= {test_stages[0], test};
            ready_stages <= {ready_stages[0], ready};
            flag_stages <= {flag_stages[0], flag};
        end

    assign test_sync = test_stages[1];
    assign ready_sync = ready_stages[1];
    assign flag_sync = flag_stages[1];

    // wait
    // code 15 is only ever loaded, every other code is reached by a one-code step
    assign settle = (code == 4'd15) ? COUNT_BITS'(LOAD_EDGES) : COUNT_BITS'(STEP_EDGES);
    assign last_sample = settle + COUNT_BITS'(SAMPLES - 1);

    // vote
    assign total = votes + 3'(flag_sync);
    assign trip = total >= 3'(TRIP_VOTES);

    // sequence
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            code <= '0;
            count <= '0;
            votes <= '0;
            frame <= '0;
            done <= 1'b0;
        end else if (!test_sync) begin
            state <= IDLE;
            code <= '0;
            count <= '0;
            votes <= '0;
            frame <= '0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= MEASURE;
                    code <= 4'd15;
                    count <= '0;
                    votes <= '0;
                end

                MEASURE:
                    if (!ready_sync) begin
                        code <= 4'd15;
                        count <= '0;
                        votes <= '0;
                    end else if (count < settle) begin
                        count <= count + 1'b1;
                    end else if (count < last_sample) begin
                        votes <= total;
                        count <= count + 1'b1;
                    end else if (trip || code == 4'd0) begin
                        state <= SHIFT;
                        frame <= {1'b1, trip, code};
                        count <= '0;
                        votes <= '0;
                    end else begin
                        code <= code - 1'b1;
                        count <= '0;
                        votes <= '0;
                    end

                SHIFT:
                    if (!ready_sync) begin
                        state <= MEASURE;
                        code <= 4'd15;
                        count <= '0;
                        frame <= '0;
                    end else begin
                        frame <= frame << 1;
                        if (count == COUNT_BITS'(FRAME_BITS - 1)) begin
                            state <= DONE;
                            done <= 1'b1;
                            count <= '0;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                DONE: ;
            endcase
        end

    assign busy = state != IDLE;
    assign sdo = frame[FRAME_BITS-1];

endmodule

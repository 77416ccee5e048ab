`timescale 1ns / 10ps

module gibrel_seq #(
    // 39 edges (156 ns) cover five 27.2 ns time constants of the DAC step, 3 more the deciding edge and the flag synchroniser
    parameter int SETTLE_EDGES = 42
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
    localparam int LAST_SAMPLE = SETTLE_EDGES + SAMPLES - 1;
    localparam int FRAME_BITS = 6;
    localparam int COUNT_BITS = $clog2(LAST_SAMPLE + 1);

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
                    end else if (count < COUNT_BITS'(SETTLE_EDGES)) begin
                        count <= count + 1'b1;
                    end else if (count < COUNT_BITS'(LAST_SAMPLE)) begin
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

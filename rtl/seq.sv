// Pulse sequencer
module seq #(
    parameter int TIMEOUT = 24
) (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    input  logic strobe,
    input  logic range1,
    input  logic range0,
    input  logic hold,
    input  logic done,
    output logic trig,
    output logic pol,
    output logic en,
    output logic holdq,
    output logic rng1,
    output logic rng0,
    output logic busy,
    output logic overrun
);

    typedef enum logic [2:0] {
        IDLE  = 3'd0,
        ARM   = 3'd1,
        FIRE  = 3'd2,
        LEAVE = 3'd3,
        BACK  = 3'd4,
        HELD  = 3'd5
    } state_t;

    state_t     state;
    logic [1:0] done_sync;
    logic       done_s;
    logic [4:0] count;
    logic       pending;
    logic       pending_data;
    logic [1:0] pending_range;

    assign done_s = done_sync[1];

    // DONE comes from the analog ramp, asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) done_sync <= 2'b00;
        else        done_sync <= {done_sync[0], done};
    end

    // a strobe that cannot start now waits one deep with its own data and range
    logic start_new, start_pending, want_start, idle;
    assign idle          = (state == IDLE);
    assign start_pending = idle && pending && done_s && !hold;
    assign start_new     = idle && !pending && strobe && done_s && !hold;
    assign want_start    = start_new || start_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending       <= 1'b0;
            pending_data  <= 1'b0;
            pending_range <= 2'b00;
            overrun       <= 1'b0;
        end else begin
            if (start_pending)
                pending <= strobe;
            if (strobe && !start_new) begin
                if (pending && !start_pending)
                    overrun <= 1'b1;
                else begin
                    pending       <= 1'b1;
                    pending_data  <= data;
                    pending_range <= {range1, range0};
                end
            end
        end
    end

    // state, window and trigger
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            en    <= 1'b0;
            holdq <= 1'b0;
            trig  <= 1'b0;
            pol   <= 1'b0;
            rng1  <= 1'b0;
            rng0  <= 1'b0;
            count <= '0;
        end else begin
            trig <= 1'b0;
            case (state)
                IDLE: begin
                    count <= '0;
                    if (hold) begin
                        // a held window takes its polarity from DATA before it opens
                        state <= HELD;
                        en    <= 1'b1;
                        holdq <= 1'b1;
                        pol   <= data;
                    end else if (start_new) begin
                        state <= ARM;
                        en    <= 1'b1;
                        pol   <= data;
                        {rng1, rng0} <= {range1, range0};
                    end else if (start_pending) begin
                        state <= ARM;
                        en    <= 1'b1;
                        pol   <= pending_data;
                        {rng1, rng0} <= pending_range;
                    end
                end
                ARM: begin
                    state <= FIRE;
                    trig  <= 1'b1;
                end
                FIRE: begin
                    state <= LEAVE;
                end
                LEAVE: begin
                    // wait for the ramp to leave rest
                    count <= count + 5'd1;
                    if (!done_s) state <= BACK;
                    else if (count == 5'(TIMEOUT - 1)) begin
                        state <= IDLE;
                        en    <= 1'b0;
                    end
                end
                BACK: begin
                    count <= count + 5'd1;
                    if (done_s || count == 5'(TIMEOUT - 1)) begin
                        state <= IDLE;
                        en    <= 1'b0;
                    end
                end
                HELD: begin
                    if (!hold) begin
                        state <= IDLE;
                        en    <= 1'b0;
                        holdq <= 1'b0;
                    end
                end
                default: begin
                    state <= IDLE;
                    en    <= 1'b0;
                    holdq <= 1'b0;
                end
            endcase
        end
    end

    assign busy = !idle || pending;

endmodule

`timescale 1ns / 1ps

// We trim the reset-level code until the reference pixel's interval comes to about 400 cycles of
// clk, with a 5-step successive-approximation search from the MSB down. Each falling edge of event_n
// toggles a flip-flop, and every change of that toggle after a two-flop synchroniser is one event,
// which counts requests shorter than a clock period exactly once. For each bit we set the trial bit,
// let one interval pass, time the next one, and keep the bit when the count exceeds THRESHOLD.
// done comes one event after the LSB decision, when the pixel has restarted from the final level.
module trim_sar #(
    parameter int THRESHOLD   = 394,
    parameter int COUNT_WIDTH = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       event_n,
    output logic [4:0] code,
    output logic       busy,
    output logic       done,
    output logic       range_error
);

    // Event capture
    logic       event_toggle;
    logic [1:0] event_sync;
    logic       event_seen;
    logic       event_now;

    always_ff @(negedge event_n or negedge rst_n)
        if (!rst_n) event_toggle <= 1'b0;
        else        event_toggle <= ~event_toggle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            event_sync <= 2'b00;
            event_seen <= 1'b0;
        end else begin
            event_sync <= {event_sync[0], event_toggle};
            event_seen <= event_sync[1];
        end

    assign event_now = event_sync[1] ^ event_seen;

    // Interval counter
    // The count saturates instead of wrapping, so that a stalled pixel reads as a long interval.
    localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;

    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                  count <= '0;
        else if (event_now)          count <= COUNT_WIDTH'(1);
        else if (count != COUNT_MAX) count <= count + 1'b1;

    // Search
    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE,
        FINAL
    } state_t;

    state_t     state;
    logic [4:0] trial;
    logic       start_last;
    logic       keep;

    assign keep = count > THRESHOLD;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            trial       <= 5'b00000;
            start_last  <= 1'b0;
            code        <= 5'b00000;
            busy        <= 1'b0;
            done        <= 1'b0;
            range_error <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                // The first trial code is applied at start rather than at an event, so start must
                // come at least the DAC's settling time before the reference pixel's next event.
                IDLE:
                    if (start && !start_last) begin
                        trial       <= 5'b10000;
                        code        <= 5'b10000;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        range_error <= 1'b0;
                        state       <= SETTLE;
                    end

                // The pixel resets before a new code reaches the DAC, so the interval that starts at
                // the event on which code changed still runs from the old level and is not timed.
                SETTLE:
                    if (event_now) state <= MEASURE;

                MEASURE:
                    if (event_now) begin
                        code  <= (keep ? code : code & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) state <= FINAL;
                        else          state <= SETTLE;
                    end

                FINAL:
                    if (event_now) begin
                        busy        <= 1'b0;
                        done        <= 1'b1;
                        range_error <= code == 5'b00000 || code == 5'b11111;
                        state       <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule

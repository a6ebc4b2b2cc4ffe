`timescale 1ns / 1ps

// trim_sar with one input and one output vector for d_cosim
module trim_sar_cosim (
    input  logic [3:0] in,
    output logic [8:0] out
);

    trim_sar trim (
        .clk         (in[3]),
        .rst_n       (in[2]),
        .start       (in[1]),
        .event_n     (in[0]),
        .code        (out[8:4]),
        .busy        (out[3]),
        .done        (out[2]),
        .range_error (out[1])
    );

    // seen toggles on every event that trim_sar registers
    assign out[0] = trim.event_seen;

endmodule

`timescale 1ns / 1ps

// trim_sar with one input and one output vector for d_cosim, and the 100 MHz bench clock
module trim_sar_cosim (
    input  logic [3:0] in,
    output logic [8:0] out
);

    // The clock runs here rather than as an analog source: as a source, each of its edges
    // forced the whole row to a new time point, which cost most of the trim run's CPU time.
    logic clk = 1'b0;

    always #5 clk = ~clk;

    logic [8:0] result;

    trim_sar trim (
        .clk         (clk),
        .rst_n       (in[2]),
        .start       (in[1]),
        .event_n     (in[0]),
        .code        (result[8:4]),
        .busy        (result[3]),
        .done        (result[2]),
        .range_error (result[1])
    );

    // seen toggles on every event that trim_sar registers
    assign result[0] = trim.event_seen;

    // The outputs change only on the edges of the bench's strobe (in[3]), which ngspice reaches
    // as time points. An output change between two time points put the cosimulation ahead of
    // ngspice whenever ngspice then retried that step, and it stopped on a time reversal.
    always @(in[3]) out <= result;

endmodule

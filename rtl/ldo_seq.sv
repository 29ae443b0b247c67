// Sample timer and start-up sequencer of the LDO, in the VDDL domain.
// One 11-bit counter starts at zero when rst_n rises, and its low seven bits give the sampling
// period of 128 clocks: smp is high for one cycle, framed by hold low one cycle either side, so
// the hold switch never overlaps the sampling switches. The gate clamp is released after 1024
// clocks and the bypass after 1536, and both stay released until the next reset.

`timescale 1ns / 1ps

module ldo_seq (
    input  logic clk,
    input  logic rst_n,
    output logic smp,
    output logic hold,
    output logic byp,
    output logic clmp
);

    localparam int unsigned PERIOD = 128;
    localparam int unsigned CLAMP_RELEASE = 1024;
    localparam int unsigned BYPASS_RELEASE = 1536;

    logic [10:0] count;
    logic [6:0]  phase;

    assign phase = count[6:0];

    // Each output takes the value that the count before an edge asks for, so the n-th edge after
    // reset (count n-1) gives the state of cycle n.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            smp   <= 1'b1;
            hold  <= 1'b0;
            byp   <= 1'b1;
            clmp  <= 1'b1;
        end else begin
            count <= count + 11'd1;
            smp   <= phase == 7'(PERIOD - 1);
            hold  <= !(phase == 7'(PERIOD - 2) || phase == 7'(PERIOD - 1) || phase == 7'd0);
            if (count == 11'(CLAMP_RELEASE - 1))
                clmp <= 1'b0;
            if (count == 11'(BYPASS_RELEASE - 1))
                byp <= 1'b0;
        end
    end

endmodule

// Wrapper for ngspice's d_cosim, which takes one input and one output vector, most significant
// bit first: the instance reads [rst_n clk] and drives [smp hold byp clmp].
module ldo_seq_cosim (
    input  logic [1:0] in,
    output logic [3:0] out
);

    logic smp, hold, byp, clmp;

    ldo_seq sequencer (
        .clk  (in[0]),
        .rst_n(in[1]),
        .smp  (smp),
        .hold (hold),
        .byp  (byp),
        .clmp (clmp)
    );

    // The compiled model acts on the reset only at its falling edge, so a simulation that starts in
    // reset would show zeros until then. An asynchronous-reset flip-flop is held while reset is
    // low, from power-up on, and the wrapper shows exactly that.
    assign out = in[1] ? {smp, hold, byp, clmp} : 4'b1011;

endmodule

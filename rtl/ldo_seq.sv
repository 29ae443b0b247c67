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
// bit first: the instance reads [powerup rst_n clk] and drives [smp hold byp clmp].
//
// The compiled model takes the asynchronous reset only at an edge: a falling edge of its rst_n, or
// a rising clock edge while rst_n is low. Its registers start at zero, where the silicon's flops
// are held by RST_N's level from power-up. ldo_logic's powerup input is high at time zero and
// falls once, 0.5 ns later, so the sequencer's rst_n falls then if RST_N is low, and from that
// edge on the reset holds without a clock. The outputs show the reset levels whenever RST_N is
// low, that first half nanosecond included. A simulation that starts with RST_N high gets no
// reset: its registers start at zero, where the silicon's are unknown.
module ldo_seq_cosim (
    input  logic [2:0] in,
    output logic [3:0] out
);

    logic powerup, rst_n, clk;
    logic smp, hold, byp, clmp;

    assign {powerup, rst_n, clk} = in;

    ldo_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n | powerup),
        .smp  (smp),
        .hold (hold),
        .byp  (byp),
        .clmp (clmp)
    );

    assign out = rst_n ? {smp, hold, byp, clmp} : 4'b1011;

endmodule

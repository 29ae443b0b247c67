// Reset test of ldo_seq: no output may be unknown once reset has been asserted
`timescale 1ns / 1ps

module ldo_seq_reset_tb;

    logic clk = 1'b0;
    bit   clock_on = 1'b0;

    // power-up with reset low and the clock stopped
    logic rst_n_cold;
    logic [3:0] out_cold;
    bit   armed_cold = 1'b0;

    // power-up with reset high and the clock running, so every register starts unknown
    logic rst_n_warm;
    logic [3:0] out_warm;
    bit   armed_warm = 1'b0;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    ldo_seq cold (.clk, .rst_n(rst_n_cold), .smp(out_cold[3]), .hold(out_cold[2]), .byp(out_cold[1]),
                  .clmp(out_cold[0]));
    ldo_seq warm (.clk, .rst_n(rst_n_warm), .smp(out_warm[3]), .hold(out_warm[2]), .byp(out_warm[1]),
                  .clmp(out_warm[0]));

    always #10 if (clock_on) clk = ~clk;

    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is used
    task automatic sample(input string what);
        if (armed_cold) begin
            checks++;
            if ((^out_cold) === 1'bx) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0t ns, %s: cold outputs %b", $time, what, out_cold);
            end
        end
        if (armed_warm) begin
            checks++;
            if ((^out_warm) === 1'bx) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0t ns, %s: warm outputs %b", $time, what, out_warm);
            end
        end
    endtask

    task automatic expect_reset(input logic [3:0] outputs, input string what);
        checks++;
        if (outputs !== 4'b1011) begin
            failures++;
            $display("FAIL at %0t ns: %s outputs %b, not the reset state 1011", $time, what, outputs);
        end
    endtask

    always @(clk) begin
        #1 sample(clk ? "after a rising edge" : "after a falling edge");
    end

    initial begin
        rst_n_cold = 1'bx;
        rst_n_warm = 1'b1;
        #2 rst_n_cold = 1'b0;
        armed_cold = 1'b1;
        #1 sample("cold reset, no clock");
        expect_reset(out_cold, "cold reset, no clock:");

        clock_on = 1'b1;
        repeat (5) @(posedge clk);
        #4 rst_n_warm = 1'b0;
        armed_warm = 1'b1;
        #1 sample("warm reset");
        expect_reset(out_warm, "warm reset:");
        expect_reset(out_cold, "cold reset, clocked:");

        repeat (3) @(posedge clk);
        #3 {rst_n_cold, rst_n_warm} = 2'b11;
        repeat (2000) @(posedge clk);

        $display("summary checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
        $finish;
    end

endmodule

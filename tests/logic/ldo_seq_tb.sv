// Self-checking bench of ldo_seq: period, width, hold gaps, release counts, a second reset
`timescale 1ns / 1ps

module ldo_seq_tb;

    localparam int PERIOD = 128;
    localparam int CLAMP_RELEASE = 1024;
    localparam int BYPASS_RELEASE = 1536;

    logic clk = 1'b0;
    logic rst_n;
    logic smp, hold, byp, clmp;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    // tracking of one run, in clock edges since rst_n rose
    bit   running = 1'b0;
    int   edges = 0;
    int   smp_rise, smp_fall, hold_fall, pulses;
    bit   clamp_seen, bypass_seen;
    logic last_smp, last_hold, last_byp, last_clmp;

    ldo_seq dut (.clk, .rst_n, .smp, .hold, .byp, .clmp);

    always #10 clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ns, edge %0d: %s", $time, edges, what);
        end
    endtask

    task automatic check_reset_state(input string when);
        check({smp, hold, byp, clmp} === 4'b1011, $sformatf("%s: outputs %b%b%b%b, not the reset state 1011",
                                                           when, smp, hold, byp, clmp));
    endtask

    task automatic start_run();
        edges = 0;
        smp_rise = -1;
        smp_fall = -1;
        hold_fall = -1;
        pulses = 0;
        clamp_seen = 1'b0;
        bypass_seen = 1'b0;
        {last_smp, last_hold, last_byp, last_clmp} = 4'b1011;
        running = 1'b1;
    endtask

    // a run ends with the number of pulses and releases that its length promises
    task automatic end_run(input int cycles);
        running = 1'b0;
        check(pulses == cycles / PERIOD, $sformatf("%0d pulses in %0d cycles, expected %0d",
                                                   pulses, cycles, cycles / PERIOD));
        check(clamp_seen == (cycles >= CLAMP_RELEASE), "clamp release seen or missed against the run length");
        check(bypass_seen == (cycles >= BYPASS_RELEASE), "bypass release seen or missed against the run length");
    endtask

    always @(posedge clk)
        if (running)
            edges <= edges + 1;

    // Outputs move on the rising edge, so each cycle is judged at the falling edge.
    always @(negedge clk) begin
        // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is used
        if ((^{smp, hold, byp, clmp}) === 1'bx && rst_n !== 1'bx)
            unknowns++;
        if (!running) begin
            if (rst_n === 1'b0)
                check_reset_state("in reset");
        end else begin
            check(!(smp && hold), "smp and hold high together");

            if (smp && !last_smp) begin
                pulses++;
                if (smp_rise < 0)
                    check(edges == PERIOD, $sformatf("first pulse at edge %0d, expected %0d", edges, PERIOD));
                else
                    check(edges - smp_rise == PERIOD, $sformatf("period %0d cycles", edges - smp_rise));
                check(hold_fall == edges - 1, $sformatf("hold fell %0d cycles before smp rose", edges - hold_fall));
                smp_rise = edges;
            end
            if (!smp && last_smp) begin
                if (smp_rise >= 0)
                    check(edges - smp_rise == 1, $sformatf("smp high for %0d cycles", edges - smp_rise));
                else
                    check(edges == 1, $sformatf("smp left its reset state at edge %0d", edges));
                smp_fall = edges;
            end
            if (!hold && last_hold)
                hold_fall = edges;
            if (hold && !last_hold)
                check(edges - smp_fall == 1, $sformatf("hold rose %0d cycles after smp fell", edges - smp_fall));

            if (!clmp && last_clmp) begin
                check(edges == CLAMP_RELEASE, $sformatf("clamp released at edge %0d", edges));
                clamp_seen = 1'b1;
            end
            check(clmp === (edges < CLAMP_RELEASE), $sformatf("clmp %b", clmp));
            if (!byp && last_byp) begin
                check(edges == BYPASS_RELEASE, $sformatf("bypass released at edge %0d", edges));
                bypass_seen = 1'b1;
            end
            check(byp === (edges < BYPASS_RELEASE), $sformatf("byp %b", byp));

            {last_smp, last_hold, last_byp, last_clmp} = {smp, hold, byp, clmp};
        end
    end

    initial begin
        rst_n = 1'bx;
        #3 rst_n = 1'b0;
        #2 check_reset_state("clock stopped in reset");
        repeat (3) @(posedge clk);

        // first run, cut by a reset between the clamp and the bypass release
        #3 rst_n = 1'b1;
        start_run();
        repeat (1200) @(posedge clk);
        #1 end_run(1200);
        #5 rst_n = 1'b0;
        #1 check_reset_state("one ns into a mid-run reset");
        repeat (4) @(posedge clk);

        // second run, long enough for both releases and many periods
        #5 rst_n = 1'b1;
        start_run();
        repeat (2300) @(posedge clk);
        #1 end_run(2300);

        $display("summary checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
        $finish;
    end

endmodule

// ---------------------------------------------------------------------------------------------------------------------
// hood_seq_reset_tb.sv : reset test of the synthesised sequencer on the kit's cell models
// ---------------------------------------------------------------------------------------------------------------------
// The netlist (build/syn/hood_seq.v, from flow/synth.tcl) starts with every flop and the clock gate's latch unknown,
// as at power-up. Four runs side by side, each its own copy of the netlist:
//   0  RST_N low, EN low, clock running; RST_N released, then EN
//   1  RST_N low, EN high, clock running; RST_N released
//   2  RST_N high, EN low, clock running (EN alone holds the sequencer clear); EN raised
//   3  RST_N low, EN high, clock stopped low: the clear must act with no clock edge; clock started, RST_N released
// After the release each run wakes up with a few cycles of pg_raw stimulus: low through S0a and S0b, high to PG, low
// again to FAULT, then EN low. Every output is checked every 10 ns from the moment the reset is applied to the end
// of the run: each output unknown (x or z) at a check counts one in unknown_outputs. The wake-up's own steps are
// checked too (outputs low in reset, S0a within 3 cycles, PG, FAULT, cleared at EN low): each miss counts one in
// failures.
`timescale 1ns / 1ps

module hood_seq_reset_tb;

    localparam real T_CLK  = 40.0;     // 25 MHz
    localparam int  N_RUNS = 4;

    localparam logic [6:0] O_OFF   = 7'b0000000;     // {TIMEOUT, PG, SEG_ON[4:0]}
    localparam logic [6:0] O_RAMP  = 7'b0000001;
    localparam logic [6:0] O_WAIT  = 7'b0000011;
    localparam logic [6:0] O_ON    = 7'b0111111;
    localparam logic [6:0] O_FAULT = 7'b1000000;

    int unknown_outputs = 0, unknown_at_powerup = 0, checks = 0, failures = 0;

    function automatic void fail(input int r, input string what);
        failures++;
        $display("FAIL  run %0d: %s (at %0.3f ns)", r, what, $realtime);
    endfunction

    for (genvar r = 0; r < N_RUNS; r++) begin : run
        logic       clk = 1'b0;
        bit         clk_on = 1'b0;
        logic       rst_n, en, pg_raw;     // unknown at power-up
        wire  [4:0] seg_on;
        wire        pg, timeout;
        wire  [6:0] outs = {timeout, pg, seg_on};
        bit         checking = 1'b0, done = 1'b0;

        hood_seq dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .en      (en),
            .pg_raw  (pg_raw),
            .seg_on  (seg_on),
            .pg      (pg),
            .timeout (timeout)
        );

        // Clock: edges on multiples of 20 ns while running
        always #(T_CLK / 2.0) if (clk_on) clk = ~clk;

        // Unknown outputs, every 10 ns off the clock's edges, from the reset on
        initial begin
            #3;
            forever begin
                if (checking) begin
                    checks++;
                    for (int i = 0; i < 7; i++)
                        if ($isunknown(outs[i])) unknown_outputs++;
                end
                #10;
            end
        end

        // Stimulus
        initial begin : stimulus
            // Power-up: every input and every flop unknown
            #0.5;
            for (int i = 0; i < 7; i++)
                if ($isunknown(outs[i])) unknown_at_powerup++;

            // Reset applied at 1 ns
            #0.5;
            pg_raw = 1'b0;
            case (r)
                0: begin rst_n = 1'b0; en = 1'b0; clk_on = 1'b1; end
                1: begin rst_n = 1'b0; en = 1'b1; clk_on = 1'b1; end
                2: begin rst_n = 1'b1; en = 1'b0; clk_on = 1'b1; end
                3: begin rst_n = 1'b0; en = 1'b1; clk_on = 1'b0; end
            endcase
            #1;
            checking = 1'b1;
            if (r == 3) begin
                #200;
                if (outs !== O_OFF) fail(r, "outputs not low in reset with the clock stopped");
                clk_on = 1'b1;
            end

            // Ten cycles in reset, then the release, 5 ns after a rising edge
            repeat (10) @(posedge clk);
            #5;
            if (outs !== O_OFF) fail(r, "outputs not low in reset");
            case (r)
                0: begin
                    rst_n = 1'b1;
                    repeat (5) @(posedge clk);
                    #5;
                    if (outs !== O_OFF) fail(r, "an output on after RST_N released with EN low");
                    en = 1'b1;
                end
                1, 3: rst_n = 1'b1;
                2: en = 1'b1;
            endcase

            // Wake-up: S0a within 3 cycles, S0b, pg_raw high from 30 cycles on to PG, then 10 cycles low to FAULT
            repeat (3) @(posedge clk);
            #5;
            if (outs !== O_RAMP) fail(r, "S0a not within 3 cycles of the release");
            repeat (27) @(posedge clk);
            #5;
            if (outs !== O_WAIT) fail(r, "S0b not on 25 cycles after S0a");
            pg_raw = 1'b1;
            repeat (25) @(posedge clk);
            #5;
            if (outs !== O_ON) fail(r, "no PG 25 cycles after pg_raw rose");
            pg_raw = 1'b0;
            repeat (12) @(posedge clk);
            #5;
            if (outs !== O_FAULT) fail(r, "no FAULT 12 cycles after pg_raw fell");
            en = 1'b0;
            #1;
            if (outs !== O_OFF) fail(r, "outputs not cleared at once by EN low");
            repeat (5) @(posedge clk);
            #5;
            if (outs !== O_OFF) fail(r, "an output on after EN low");
            done = 1'b1;
        end
    end

    initial begin
        wait (run[0].done && run[1].done && run[2].done && run[3].done);
        #10;
        $display("runs = %0d", N_RUNS);
        $display("checks = %0d", checks);
        $display("unknown_at_powerup = %0d", unknown_at_powerup);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

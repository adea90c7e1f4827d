`timescale 1ns / 1ps

// Reset test of sar_search: no output bit may be unknown once reset is asserted
module sar_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  RESET_CYCLES = 4;

    // cmp is not sampled before cycle 10 after the release
    localparam int  QUIET_CYCLES = 9;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    sar_search dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code  (code),
        .strobe(strobe),
        .done  (done)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    int  unknowns = 0;
    int  checks   = 0;
    int  seed     = 5;
    bit  toggling = 1'b0;

    // cmp toggles between 0 and 1 at irregular times while toggling is set
    always begin
        #(3 + ($random(seed) & 15));
        if (toggling) cmp = $random(seed) & 1;
    end

    task automatic check_outputs(input string when);
        logic [7:0] outputs;
        int         bit_index;
        outputs = {done, strobe, code};
        checks++;
        for (bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("unknown: output bit %0d is %b %s", bit_index, outputs[bit_index], when);
            end
    endtask

    // Asserts rst_n at a falling edge and checks every cycle of the reset, from the
    // first rising edge on, and the first cycles after the release.
    task automatic reset_and_release(input string what, input int cycles_after);
        int cycle;
        @(negedge clk);
        rst_n = 1'b0;
        for (cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            @(negedge clk);
            check_outputs($sformatf("in reset cycle %0d (%s)", cycle, what));
        end
        rst_n = 1'b1;
        for (cycle = 1; cycle <= cycles_after; cycle++) begin
            @(negedge clk);
            check_outputs($sformatf("at cycle %0d after the release (%s)", cycle, what));
        end
    endtask

    initial begin
        // power-up with rst_n and cmp unknown
        rst_n = 1'bx;
        cmp   = 1'bx;
        repeat (2) @(negedge clk);
        reset_and_release("cmp unknown from power-up", QUIET_CYCLES);

        // Outputs go unknown once an unknown cmp is sampled, and reset must clear them.
        repeat (40) @(negedge clk);
        reset_and_release("cmp unknown, search state unknown", QUIET_CYCLES);

        toggling = 1'b1;
        repeat (20) @(negedge clk);
        reset_and_release("cmp toggling mid-search", 60);
        reset_and_release("cmp toggling after done", 60);

        toggling = 1'b0;
        cmp = 1'bz;
        repeat (13) @(negedge clk);
        reset_and_release("cmp floating mid-search", QUIET_CYCLES);

        $display("reset checks: %0d samples of 8 output bits", checks);
        $display("unknowns = %0d", unknowns);
        $display("sar_reset_tb complete");
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("sar_reset_tb timed out");
        $fatal(1);
    end

endmodule

`timescale 1ns / 1ps

// Self-checking testbench of sar_search around a model of the DAC, replica and comparator
module sar_search_tb;

    // model at tt, as the model bench fits it (signoff sim signoff/prasubharmonic.toml model --corner tt)
    localparam real K       = 3.54e-3; // A/V^2, per finger
    localparam real V_T     = 0.721;   // V
    localparam real N_SLOPE = 1.52;
    localparam real ALPHA   = 0.40;    // 1/V

    // calibrator
    localparam real V_DAC0 = 0.4476;
    localparam real V_LSB  = 9.83e-3;
    localparam int  N_REP  = 13;
    localparam real I_REP  = 10.0e-6;
    localparam real R_T    = 2.0e3;
    localparam real PHI_T  = 1.380649e-23 * 300.15 / 1.602176634e-19;

    // timing
    localparam real CLOCK_PERIOD = 50.0;
    localparam int  RESET_CYCLES = 3;
    localparam int  FIRST_STROBE = 9;
    localparam int  STEP_CYCLES  = 8;
    localparam int  DONE_CYCLE   = 50;
    localparam int  HOLD_CYCLES  = 16;
    localparam logic [5:0] RESET_CODE = 6'b100000;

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

    // case under test
    real threshold;
    real v_cross;
    int  contrary;
    int  noise_seed    = 11;
    int  contrary_seed = 23;

    int failures       = 0;
    int cases          = 0;
    int reset_cases    = 0;
    int contrary_cases = 0;

    task automatic fail(input string what);
        failures++;
        $display("failed: %s", what);
    endtask

    // replica and DAC
    function automatic real v_bias(input int value);
        return V_DAC0 + V_LSB * value;
    endfunction

    function automatic real channel(input real v, input real v_t);
        real x;
        x = (v - v_t) / (2.0 * N_SLOPE * PHI_T);
        if (x > 40.0) return 2.0 * N_SLOPE * PHI_T * x;
        if (x < -40.0) return 2.0 * N_SLOPE * PHI_T * $exp(x);
        return 2.0 * N_SLOPE * PHI_T * $ln(1.0 + $exp(x));
    endfunction

    function automatic real finger_current(input real v_g, input real v_d, input real v_t);
        real source_end, drain_end;
        source_end = channel(v_g, v_t);
        drain_end  = channel(v_g - v_d, v_t);
        return 0.5 * K * (source_end * source_end - drain_end * drain_end)
               / (1.0 + ALPHA * (source_end + drain_end) / 2.0);
    endfunction

    function automatic logic replica_weak(input real v_g, input real v_t);
        return N_REP * finger_current(v_g, I_REP * R_T, v_t) < I_REP;
    endfunction

    // Each case moves the threshold to place the crossing. Only v_g - V_T enters the
    // channel, so the crossing follows the threshold one for one, and the low codes,
    // where 13 fingers cannot carry I_REP at any R_T, are reached too.
    function automatic real threshold_for(input real crossing);
        real low, high, middle;
        low  = V_T - 1.0;
        high = V_T + 1.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (replica_weak(crossing, middle)) high = middle;
            else low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    function automatic int model_code(input real v_t);
        int value;
        model_code = 0;
        for (value = 0; value < 64; value++)
            if (replica_weak(v_bias(value), v_t)) model_code = value;
    endfunction

    function automatic int ideal_code(input real crossing);
        int value;
        ideal_code = 0;
        for (value = 0; value < 64; value++)
            if (v_bias(value) < crossing) ideal_code = value;
    endfunction

    // comparator
    // The contrary comparator answers against the model wherever the trial level
    // lies within a third of a step of the crossing.
    task automatic decide(input logic [5:0] trial_code, output logic answer);
        real margin;
        answer = replica_weak(v_bias(trial_code), threshold);
        margin = v_bias(trial_code) - v_cross;
        if (margin < 0.0) margin = -margin;
        if (contrary != 0 && margin < V_LSB / 3.0) begin
            if (contrary == 1) answer = ~answer;
            else answer = $random(contrary_seed) & 1;
        end
    endtask

    task automatic drive_noise;
        cmp = $random(noise_seed) & 1;
    endtask

    task automatic check_reset_values(input string when);
        if (code !== RESET_CODE || strobe !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: code %b strobe %b done %b instead of the reset values",
                           when, code, strobe, done));
    endtask

    // Enters and leaves at a falling edge of clk.
    task automatic hold_reset(input string when);
        rst_n = 1'b0;
        #1;
        check_reset_values(when);
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            drive_noise();
            check_reset_values(when);
        end
    endtask

    // Releases rst_n at a falling edge and checks one whole search. The bench keeps
    // its own record of the kept bits from the answers it gave.
    task automatic search(input int expected, input int tolerance, input string what);
        int          cycle;
        int          strobes;
        int          done_cycle;
        logic [5:0]  kept;
        logic [5:0]  trial;
        logic [5:0]  held;
        logic        answer;

        kept       = 6'b0;
        trial      = 6'b100000;
        held       = 6'b0;
        strobes    = 0;
        done_cycle = 0;
        rst_n      = 1'b1;

        for (cycle = 1; cycle <= DONE_CYCLE + HOLD_CYCLES; cycle++) begin
            @(negedge clk);

            if (done === 1'b1 && done_cycle == 0) begin
                done_cycle = cycle;
                held = code;
            end else if (done_cycle != 0) begin
                if (done !== 1'b1) fail($sformatf("%s: done fell at cycle %0d", what, cycle));
                if (code !== held)
                    fail($sformatf("%s: code moved from %0d to %0d at cycle %0d after done",
                                   what, held, code, cycle));
            end

            if (strobe === 1'b1) begin
                strobes++;
                if (cycle < FIRST_STROBE || (cycle - FIRST_STROBE) % STEP_CYCLES != 0)
                    fail($sformatf("%s: strobe high at cycle %0d", what, cycle));
                if (trial == 6'b0)
                    fail($sformatf("%s: strobe %0d after the last step", what, strobes));
                else if (code !== (kept | trial))
                    fail($sformatf("%s: trial code %b at strobe %0d, expected %b",
                                   what, code, strobes, kept | trial));
                decide(code, answer);
                cmp = answer;
                if (answer) kept = kept | trial;
                trial = trial >> 1;
            end else begin
                if (strobe !== 1'b0) fail($sformatf("%s: strobe %b at cycle %0d", what, strobe, cycle));
                drive_noise();
            end
        end

        if (done_cycle != DONE_CYCLE)
            fail($sformatf("%s: done rose at cycle %0d instead of %0d", what, done_cycle, DONE_CYCLE));
        if (strobes != 6) fail($sformatf("%s: %0d strobe pulses instead of 6", what, strobes));
        if (held !== kept)
            fail($sformatf("%s: held code %b, but the answers given keep %b", what, held, kept));
        if (held > expected + tolerance || held + tolerance < expected)
            fail($sformatf("%s: held code %0d, expected %0d", what, held, expected));
    endtask

    // Sets up a case whose crossing lies at the given level.
    task automatic aim(input real crossing, input int mode);
        v_cross   = crossing;
        threshold = threshold_for(crossing);
        contrary  = mode;
    endtask

    // Runs a search to a new target and asserts rst_n on the given cycle, a delay
    // after its rising edge, then holds reset and runs the next search in full.
    task automatic interrupt(input int first, input int second, input int reset_cycle,
                             input real delay);
        int   cycle;
        logic answer;

        aim(v_bias(first) + V_LSB / 2.0, 0);
        rst_n = 1'b1;
        for (cycle = 1; cycle < reset_cycle; cycle++) begin
            @(negedge clk);
            if (strobe === 1'b1) begin
                decide(code, answer);
                cmp = answer;
            end else drive_noise();
        end
        @(posedge clk);
        #(delay);
        hold_reset($sformatf("reset at cycle %0d + %0.0f ns", reset_cycle, delay));
        @(negedge clk);

        aim(v_bias(second) + V_LSB / 2.0, 0);
        search(second, 0, $sformatf("search for %0d after the reset at cycle %0d", second, reset_cycle));
        reset_cases++;
    endtask

    int   target;
    int   point;
    int   mode;
    int   nominal;
    real  offset;
    int   reset_cycles[13] = '{1, 2, 5, 9, 10, 18, 26, 33, 41, 47, 49, 50, 58};
    real  reset_delays[3]  = '{5.0, 25.0, 40.0};

    initial begin
        rst_n = 1'b1;
        cmp   = 1'b0;
        aim(v_bias(32), 0);
        @(negedge clk);
        hold_reset("first reset");

        // every code, crossing mid-step
        for (target = 0; target < 64; target++) begin
            aim(v_bias(target) + V_LSB / 2.0, 0);
            if (!replica_weak(v_bias(target), threshold)
                || (target < 63 && replica_weak(v_bias(target + 1), threshold)))
                fail($sformatf("model crossing not in step %0d", target));
            hold_reset($sformatf("reset before code %0d", target));
            @(negedge clk);
            search(target, 0, $sformatf("search for code %0d", target));
            cases++;
        end

        // nominal threshold
        threshold = V_T;
        contrary  = 0;
        nominal   = model_code(V_T);
        $display("model code at the nominal threshold: %0d", nominal);
        @(negedge clk);
        hold_reset("reset before the nominal search");
        @(negedge clk);
        search(nominal, 0, "search at the nominal threshold");

        // reset during a search
        for (point = 0; point < 13; point++) begin
            @(negedge clk);
            hold_reset("reset before an interrupted search");
            @(negedge clk);
            interrupt((point * 23 + 7) % 64, (point * 37 + 50) % 64, reset_cycles[point],
                      reset_delays[point % 3]);
        end

        // contrary comparator at step boundaries
        for (mode = 1; mode <= 2; mode++)
            for (target = 0; target < 64; target++)
                for (offset = -0.25; offset < 0.3; offset += 0.25) begin
                    aim(v_bias(target) + offset * V_LSB, mode);
                    @(negedge clk);
                    hold_reset($sformatf("reset before boundary %0d", target));
                    @(negedge clk);
                    search(ideal_code(v_cross), 1,
                           $sformatf("boundary %0d %+0.2f steps, contrary mode %0d", target, offset, mode));
                    contrary_cases++;
                end

        $display("cases = %0d", cases);
        $display("reset_cases = %0d", reset_cases);
        $display("contrary_cases = %0d", contrary_cases);
        $display("failures = %0d", failures);
        $display("sar_search_tb complete");
        $finish;
    end

    initial begin
        #(20.0e6);
        $display("sar_search_tb timed out");
        $fatal(1);
    end

endmodule

// Successive-approximation search for the gate-bias code, MSB first. Once the
// reset release has passed a two-flop synchroniser, each of six steps holds a
// trial code for seven cycles while vbias and the replica settle, then pulses
// strobe for one cycle to fire the comparator. The comparator's result is taken
// on the edge that ends the strobe: a high cmp (replica too weak) keeps the trial
// bit. done rises with the sixth decision, 50 cycles after the release, and the
// code is held from then on.
module sar_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       strobe,
    output logic       done
);

    logic [1:0] reset_sync;
    logic       reset_n_sync;
    logic [2:0] phase;
    logic [5:0] trial;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n_sync = reset_sync[1];

    // search steps
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            phase  <= 3'd0;
            trial  <= 6'b100000;
            code   <= 6'b100000;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            phase  <= phase + 3'd1;
            strobe <= (phase == 3'd6);
            if (phase == 3'd7) begin
                code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                done  <= trial[0];
            end
        end
    end

endmodule

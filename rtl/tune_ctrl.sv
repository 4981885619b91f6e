// Tank tuning controller for Trivane.
// After en rises and is synchronised, it applies each bank code for two 50 ns cycles, arms
// the comparator in the second cycle and keeps the last code that the comparator called
// better, with code 0 forced in as the first best. At cycle 36 it applies the best code,
// raises done and powers the detector and comparator down until the next wake-up. manual
// passes code_in straight to code and, once synchronised, stops the sweep.
module tune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       better,
    input  logic       manual,
    input  logic [3:0] code_in,
    output logic [3:0] code,
    output logic       arm,
    output logic       force_best,
    output logic       det_en,
    output logic       cmp_en,
    output logic       done
);

    localparam int FirstCycle = 2;
    localparam int ForceCycle = 4;
    localparam int LastCodeCycle = 34;
    localparam int DoneCycle = 36;

    logic [1:0] en_sync;
    logic [1:0] manual_sync;
    logic       busy;
    logic [5:0] cycle;
    logic [3:0] sweep_code;
    logic [3:0] best;
    logic       sweep_on;
    logic       arm_q;
    logic       force_q;
    logic       cmp_en_q;
    logic       done_q;

    // en and manual synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync     <= 2'b00;
            manual_sync <= 2'b00;
        end else begin
            en_sync     <= {en_sync[0], en};
            manual_sync <= {manual_sync[0], manual};
        end
    end

    // Sweep sequencer, codes change on rising edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            cycle      <= '0;
            sweep_code <= '0;
            sweep_on   <= 1'b0;
            done_q     <= 1'b0;
        end else if (!en_sync[1] || manual_sync[1]) begin
            busy     <= 1'b0;
            cycle    <= '0;
            sweep_on <= 1'b0;
            done_q   <= 1'b0;
        end else if (!busy && !done_q) begin
            busy       <= 1'b1;
            cycle      <= 6'(FirstCycle);
            sweep_code <= '0;
            sweep_on   <= 1'b1;
        end else if (busy) begin
            cycle <= cycle + 6'd1;
            if (cycle + 6'd1 == 6'(DoneCycle)) begin
                busy       <= 1'b0;
                sweep_code <= best;
                sweep_on   <= 1'b0;
                done_q     <= 1'b1;
            end else if (cycle[0] && cycle + 6'd1 <= 6'(LastCodeCycle)) begin
                sweep_code <= 4'((cycle + 6'd1 - 6'(ForceCycle)) >> 1);
            end
        end
    end

    // Strobes launched on falling edges so that they are steady through each high half.
    // cmp_en is launched there too, because the comparator's clock gate takes it while clk
    // is low, and a change 25 ns from either rising edge cannot race the gate. rst_n still
    // clears it at once, since every register must reset with the clock stopped.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_q    <= 1'b0;
            force_q  <= 1'b0;
            cmp_en_q <= 1'b0;
        end else begin
            force_q  <= busy && en_sync[1] && !manual_sync[1] && cycle == 6'(ForceCycle);
            arm_q    <= busy && en_sync[1] && !manual_sync[1] && !cycle[0] && cycle > 6'(ForceCycle)
                        && cycle <= 6'(LastCodeCycle);
            cmp_en_q <= sweep_on && !manual_sync[1];
        end
    end

    // Best code, taken at the end of each armed cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)                 best <= '0;
        else if (force_q)           best <= '0;
        else if (arm_q && better)   best <= sweep_code;
    end

    assign code       = manual ? code_in : sweep_code;
    assign arm        = arm_q;
    assign force_best = force_q;
    assign det_en     = sweep_on;
    assign cmp_en     = cmp_en_q;
    assign done       = done_q;

endmodule

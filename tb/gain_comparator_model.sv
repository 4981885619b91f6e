// Behavioural tank gain against code and sample comparator, for the tune_ctrl testbench
module gain_comparator_model (
    input  logic       clk,
    input  logic [3:0] code,
    input  logic       arm,
    input  logic       force_best,
    input  logic       cmp_en,
    output logic       better
);

    real    gain_db [0:15];
    real    held_db = 0.0;
    real    threshold_db = 0.05;
    real    noise_bound_db = 0.0;
    integer seed = 1;

    initial better = 1'b0;

    // Uniform in [-noise_bound_db, noise_bound_db], drawn once a decision
    function automatic real noise_db();
        integer draw;
        draw = $random(seed) % 1001;
        return noise_bound_db * draw / 1000.0;
    endfunction

    // decision latched on each rising edge
    always @(posedge clk) begin
        if (cmp_en)
            better <= gain_db[code] + noise_db() - held_db > threshold_db;
        else
            better <= 1'b0;
    end

    // forced sample, taken whenever force is high
    always @(force_best or code) begin
        if (force_best) held_db = gain_db[code];
    end

    // The armed sample is taken at the end of the high half, where arm, the code and the
    // latched decision still hold the values they had through it.
    always @(negedge clk) begin
        if (arm && better) held_db = gain_db[code];
    end

endmodule

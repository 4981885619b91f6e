// Reset test of tune_ctrl: counts output and register bits that are X or Z in reset and after it
`timescale 1ns / 1ps

module tune_ctrl_reset;

    localparam real HalfPeriod = 25.0;
    localparam int  CheckedCycles = 100;
    localparam int  HeldChecks = 4;
    localparam int  RunningResetCycles = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    bit         clock_running = 1'b0;
    logic       en;
    logic       better;
    logic       manual;
    logic [3:0] code_in;
    logic [3:0] code;
    logic       arm;
    logic       force_best;
    logic       det_en;
    logic       cmp_en;
    logic       done;

    integer seed = 7;
    int     unknown_outputs = 0;
    int     unknown_registers = 0;
    int     samples = 0;

    tune_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .better     (better),
        .manual     (manual),
        .code_in    (code_in),
        .code       (code),
        .arm        (arm),
        .force_best (force_best),
        .det_en     (det_en),
        .cmp_en     (cmp_en),
        .done       (done)
    );

    always begin
        wait (clock_running);
        #(HalfPeriod) clk = ~clk;
    end

    task automatic count_unknown(input string where);
        logic [9:0] outputs;
        int         count;
        outputs = {code, arm, force_best, det_en, cmp_en, done};
        count = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ($isunknown(outputs[bit_index])) count++;
        end
        if (count > 0) $display("%0d unknown output bits %s: code %b arm %b force %b det_en %b cmp_en %b done %b",
                                count, where, code, arm, force_best, det_en, cmp_en, done);
        unknown_outputs += count;
        samples++;
    endtask

    // Every register of tune_ctrl, read through the hierarchy, because a register whose
    // reset is missing can stay hidden behind a later load (best is forced to code 0 at
    // cycle 5 before any output shows it).
    task automatic count_unknown_registers(input string where);
        logic [23:0] registers;
        int          count;
        registers = {dut.en_sync, dut.manual_sync, dut.busy, dut.cycle, dut.sweep_code, dut.best,
                     dut.sweep_on, dut.arm_q, dut.force_q, dut.cmp_en_q, dut.done_q};
        count = 0;
        for (int bit_index = 0; bit_index < $bits(registers); bit_index++) begin
            if ($isunknown(registers[bit_index])) count++;
        end
        if (count > 0)
            $display("%0d unknown register bits %s: en_sync %b manual_sync %b busy %b cycle %b sweep_code %b best %b sweep_on %b arm_q %b force_q %b cmp_en_q %b done_q %b",
                     count, where, dut.en_sync, dut.manual_sync, dut.busy, dut.cycle, dut.sweep_code, dut.best,
                     dut.sweep_on, dut.arm_q, dut.force_q, dut.cmp_en_q, dut.done_q);
        unknown_registers += count;
    endtask

    // en high long enough for a whole sweep, then shorter pulses, with manual over part of one
    function automatic logic en_at(input int cycle);
        return (cycle >= 2 && cycle < 46) || (cycle >= 52 && cycle < 80) || (cycle >= 84 && cycle < 95);
    endfunction

    function automatic logic manual_at(input int cycle);
        return cycle >= 60 && cycle < 68;
    endfunction

    task automatic random_inputs();
        better = 1'($random(seed));
        code_in = 4'($random(seed));
    endtask

    initial begin
        en = 1'($random(seed));
        manual = 1'($random(seed));
        random_inputs();

        // Reset with the clock held low, so a register with no reset branch stays unknown
        // and no clock edge can flush it.
        #1;
        rst_n = 1'b0;
        for (int check = 0; check < HeldChecks; check++) begin
            #(2 * HalfPeriod);
            en = 1'($random(seed));
            manual = 1'($random(seed));
            random_inputs();
            #1;
            count_unknown($sformatf("in reset with the clock held, check %0d", check));
        end
        count_unknown_registers("in reset with the clock held");

        // then with the clock running and the inputs moving in each low half
        clock_running = 1'b1;
        repeat (RunningResetCycles) begin
            @(negedge clk);
            #(HalfPeriod / 2);
            en = 1'($random(seed));
            manual = 1'($random(seed));
            random_inputs();
            #1;
            count_unknown("in reset with the clock running");
        end
        manual = 1'b0;
        rst_n = 1'b1;
        #1;
        count_unknown("just after rst_n rose");
        count_unknown_registers("just after rst_n rose");

        for (int cycle = 0; cycle < CheckedCycles; cycle++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            count_unknown($sformatf("in the high half of cycle %0d", cycle));
            @(negedge clk);
            #(HalfPeriod / 2);
            en = en_at(cycle);
            manual = manual_at(cycle);
            random_inputs();
            #1;
            count_unknown($sformatf("in the low half of cycle %0d", cycle));
        end

        $display("%0d samples of 10 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_registers = %0d", unknown_registers);
        $finish;
    end

endmodule

// Self-checking testbench of tune_ctrl around the behavioural gain and comparator model
`timescale 1ns / 1ps

module tune_ctrl_bench;

    localparam real HalfPeriod = 25.0;
    localparam int  DoneCycle = 36;
    localparam int  LastCheckedCycle = 44;
    localparam real StepDb = 0.5;
    localparam real ThresholdDb = 0.05;
    localparam real NoisyStepDb = 0.1;
    localparam real NoiseBoundDb = 0.09;
    localparam int  NoiseSeeds = 4;
    localparam int  DetailLines = 6;
    localparam int  NoStop = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       manual = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       better;
    logic [3:0] code;
    logic       arm;
    logic       force_best;
    logic       det_en;
    logic       cmp_en;
    logic       done;

    int         failures = 0;
    int         case_failures = 0;
    int         cases = 0;
    int         failed_cases = 0;
    string      case_name = "power-up";
    bit         watch_edges = 1'b0;
    logic [3:0] code_before;
    logic       cmp_en_before;
    logic [3:0] held_code;
    realtime    last_rise = -1.0;
    realtime    last_fall = -1.0;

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

    gain_comparator_model model (
        .clk        (clk),
        .code       (code),
        .arm        (arm),
        .force_best (force_best),
        .cmp_en     (cmp_en),
        .better     (better)
    );

    always #(HalfPeriod) clk = ~clk;

    // Bookkeeping
    task automatic fail(input string what, input bit always_shown = 1'b0);
        failures++;
        case_failures++;
        if (always_shown || case_failures <= DetailLines) $display("check failed in %s: %s", case_name, what);
    endtask

    task automatic expect_bit(input string name, input logic value, input logic wanted, input string where);
        if (value !== wanted) fail($sformatf("%s is %b, expected %b, %s", name, value, wanted, where));
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case();
        if (case_failures > 0) begin
            failed_cases++;
            $display("failed case: %s (%0d checks)", case_name, case_failures);
        end
    endtask

    // Outside reset, cmp_en and the strobes move only on falling edges, det_en and done only on
    // rising edges, and the code only in high halves unless manual passes code_in through.
    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(cmp_en or arm or force_best) begin
        if (rst_n === 1'b1 && $realtime != last_fall)
            fail($sformatf("cmp_en, arm or force moved off a falling edge at %0t", $time), 1'b1);
    end

    always @(det_en or done) begin
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("det_en or done moved off a rising edge at %0t", $time), 1'b1);
    end

    always @(code) begin
        if (watch_edges && manual === 1'b0 && clk !== 1'b1) fail($sformatf("code moved in a low half at %0t", $time));
    end

    // Gain curves, in dB
    function automatic int distance(input int a, input int b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic set_peak(input int peak, input real step_db = StepDb);
        for (int c = 0; c < 16; c++) model.gain_db[c] = -step_db * distance(c, peak);
    endtask

    task automatic set_two_peaks(input int first, input int second);
        int nearest;
        for (int c = 0; c < 16; c++) begin
            nearest = distance(c, first) < distance(c, second) ? distance(c, first) : distance(c, second);
            model.gain_db[c] = -StepDb * nearest;
        end
    endtask

    task automatic set_flat();
        for (int c = 0; c < 16; c++) model.gain_db[c] = -3.0;
    endtask

    // Inputs are moved in the middle of a low half, clear of both edges
    task automatic wait_low();
        @(negedge clk);
        #(HalfPeriod / 2);
    endtask

    task automatic raise_en();
        wait_low();
        code_before = code;
        cmp_en_before = cmp_en;
        en = 1'b1;
    endtask

    function automatic logic [3:0] sweep_code_at(input int n);
        if (n < 2)              return code_before;
        else if (n < 4)         return 4'd0;
        else if (n < DoneCycle) return 4'((n - 4) / 2);
        else                    return held_code;
    endfunction

    // Cycle n is the clock period that starts at rising edge n, where edge 0 is the first rising
    // edge at which en is high (en is raised in the low half before it). Each cycle is checked
    // in the middle of its high half and in the middle of its low half. force and arm belong to
    // the cycle whose high half they cover, so force in cycle 5 is launched on the falling edge
    // of cycle 4 and dropped on the falling edge of cycle 5. cmp_en is launched on falling edges
    // too, from cycle 2 to cycle 36, so it is high from the low half of cycle 2 to the high half
    // of cycle 36, and in the high half of cycle 0 it still holds what it held before en rose.
    // stop is the rising edge at which a synchronised manual reaches the sequencer: the
    // sequencer clears at the edge after it, and every strobe launched from it on is low.
    task automatic check_cycle(input int n, input bit high, input int wanted_code, input int tolerance,
                               input int stop = NoStop);
        string where;
        bit    sweep_on;
        bit    cmp_en_wanted;
        bit    force_wanted;
        bit    arm_wanted;

        if (high) where = $sformatf("cycle %0d, high half", n);
        else      where = $sformatf("cycle %0d, low half", n);
        sweep_on = n >= 2 && n < DoneCycle && n <= stop;
        if (high) begin
            cmp_en_wanted = n == 0 ? cmp_en_before : n >= 3 && n <= DoneCycle && n <= stop;
            force_wanted = n == 5 && n <= stop;
            arm_wanted = n % 2 == 1 && n >= 7 && n <= 35 && n <= stop;
        end else begin
            cmp_en_wanted = n >= 2 && n < DoneCycle && n < stop;
            force_wanted = n == 4 && n < stop;
            arm_wanted = n % 2 == 0 && n >= 6 && n <= 34 && n < stop;
        end

        expect_bit("det_en", det_en, sweep_on, where);
        expect_bit("cmp_en", cmp_en, cmp_en_wanted, where);
        expect_bit("force", force_best, force_wanted, where);
        expect_bit("arm", arm, arm_wanted, where);
        expect_bit("done", done, n >= DoneCycle && n <= stop, where);

        if (manual === 1'b1) begin
            if (code !== code_in) fail($sformatf("code %0d, code_in %0d, %s", code, code_in, where));
        end else if (n == DoneCycle && high) begin
            held_code = code;
            if ($isunknown(code) || distance(code, wanted_code) > tolerance)
                fail($sformatf("held code %0d, expected %0d within %0d", code, wanted_code, tolerance), 1'b1);
        end else if (code !== sweep_code_at(n)) begin
            fail($sformatf("code %0d, expected %0d, %s", code, sweep_code_at(n), where));
        end
    endtask

    task automatic check_sweep(input int last_cycle, input int wanted_code, input int tolerance);
        watch_edges = 1'b1;
        for (int n = 0; n <= last_cycle; n++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            check_cycle(n, 1'b1, wanted_code, tolerance);
            #(HalfPeriod);
            check_cycle(n, 1'b0, wanted_code, tolerance);
        end
        watch_edges = 1'b0;
    endtask

    // en passes two flops, so the sequencer stops at the second rising edge after en falls and
    // the strobe launched before it ends at the next falling edge.
    task automatic drop_en(input int low_cycles);
        string where;
        wait_low();
        en = 1'b0;
        for (int n = 0; n < low_cycles; n++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            if (n >= 3) begin
                where = $sformatf("cycle %0d after en fell", n);
                expect_bit("det_en", det_en, 1'b0, where);
                expect_bit("cmp_en", cmp_en, 1'b0, where);
                expect_bit("force", force_best, 1'b0, where);
                expect_bit("arm", arm, 1'b0, where);
                expect_bit("done", done, 1'b0, where);
            end
        end
    endtask

    task automatic full_sweep(input int wanted_code, input int tolerance);
        raise_en();
        check_sweep(LastCheckedCycle, wanted_code, tolerance);
        drop_en(6);
    endtask

    task automatic expect_reset_state(input string where);
        expect_bit("det_en", det_en, 1'b0, where);
        expect_bit("cmp_en", cmp_en, 1'b0, where);
        expect_bit("force", force_best, 1'b0, where);
        expect_bit("arm", arm, 1'b0, where);
        expect_bit("done", done, 1'b0, where);
        if (code !== 4'd0) fail($sformatf("code %0d, expected 0, %s", code, where));
    endtask

    task automatic expect_manual(input string where);
        expect_bit("det_en", det_en, 1'b0, where);
        expect_bit("cmp_en", cmp_en, 1'b0, where);
        expect_bit("force", force_best, 1'b0, where);
        expect_bit("arm", arm, 1'b0, where);
        expect_bit("done", done, 1'b0, where);
        if (code !== code_in) fail($sformatf("code %0d, code_in %0d, %s", code, code_in, where));
    endtask

    task automatic manual_code_in(input int n, input bit high);
        if (manual === 1'b1) begin
            code_in = 4'((5 * n + (high ? 3 : 11)) % 16);
            #1;
        end
    endtask

    // manual rises in cycle rise_cycle of a sweep (high or low half), reaches the sequencer
    // at the second rising edge after that and stays high for held_cycles more cycles. It
    // then falls with en still high, and the sweep starts again from code 0, counting from
    // the first rising edge after manual fell.
    task automatic manual_interrupt(input int rise_cycle, input bit rise_high, input int held_cycles,
                                    input int first_peak, input int second_peak);
        int         stop;
        logic [3:0] stale_code;

        stop = rise_cycle + 2;
        set_peak(first_peak);
        raise_en();
        watch_edges = 1'b1;
        for (int n = 0; n <= stop + held_cycles; n++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            if (n == rise_cycle && rise_high) manual = 1'b1;
            manual_code_in(n, 1'b1);
            check_cycle(n, 1'b1, first_peak, 0, stop);
            #(HalfPeriod);
            if (n == rise_cycle && !rise_high) manual = 1'b1;
            manual_code_in(n, 1'b0);
            check_cycle(n, 1'b0, first_peak, 0, stop);
        end
        watch_edges = 1'b0;

        // the code that the sequencer held when it stopped comes back
        stale_code = stop >= DoneCycle ? 4'(first_peak) : sweep_code_at(stop);
        wait_low();
        manual = 1'b0;
        #1;
        if (code !== stale_code) fail($sformatf("code %0d after manual fell, expected %0d", code, stale_code));
        code_before = stale_code;
        cmp_en_before = 1'b0;
        set_peak(second_peak);
        check_sweep(LastCheckedCycle, second_peak, 0);
        drop_en(6);
    endtask

    // With en low while manual is high, the sequencer stays idle when manual falls and
    // the code goes back to the one held before manual rose.
    task automatic manual_then_idle(input int peak);
        set_peak(peak);
        raise_en();
        check_sweep(LastCheckedCycle, peak, 0);
        wait_low();
        manual = 1'b1;
        for (int n = 0; n < 6; n++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            manual_code_in(n, 1'b1);
            if (n >= 2) expect_manual($sformatf("cycle %0d after manual rose", n));
            if (n == 2) en = 1'b0;
        end
        wait_low();
        manual = 1'b0;
        #1;
        for (int n = 0; n < 8; n++) begin
            expect_bit("det_en", det_en, 1'b0, $sformatf("cycle %0d after manual fell", n));
            expect_bit("cmp_en", cmp_en, 1'b0, $sformatf("cycle %0d after manual fell", n));
            expect_bit("force", force_best, 1'b0, $sformatf("cycle %0d after manual fell", n));
            expect_bit("arm", arm, 1'b0, $sformatf("cycle %0d after manual fell", n));
            expect_bit("done", done, 1'b0, $sformatf("cycle %0d after manual fell", n));
            if (code !== held_code) fail($sformatf("code %0d after manual fell with en low, expected the held %0d",
                                                   code, held_code));
            @(posedge clk);
            #(HalfPeriod / 2);
        end
    endtask

    initial begin
        int held_beside_peak;

        model.threshold_db = ThresholdDb;
        set_flat();

        // power-up reset
        repeat (3) @(posedge clk);
        #(HalfPeriod / 2);
        expect_reset_state("during power-up reset");
        wait_low();
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // peak at every code
        for (int peak = 0; peak < 16; peak++) begin
            begin_case($sformatf("peak_%0d", peak));
            set_peak(peak);
            full_sweep(peak, 0);
            end_case();
        end

        // Ties keep the first of the equal codes, which the sweep meets as the lower one,
        // because a tie never beats the held level by more than the threshold.
        begin_case("tie_adjacent_6_7");
        set_two_peaks(6, 7);
        full_sweep(6, 0);
        end_case();

        begin_case("tie_apart_3_11");
        set_two_peaks(3, 11);
        full_sweep(3, 0);
        end_case();

        begin_case("tie_ends_0_15");
        set_two_peaks(0, 15);
        full_sweep(0, 0);
        end_case();

        begin_case("tie_zero_threshold_9_10");
        model.threshold_db = 0.0;
        set_two_peaks(9, 10);
        full_sweep(9, 0);
        model.threshold_db = ThresholdDb;
        end_case();

        // flat curves keep code 0
        begin_case("flat");
        set_flat();
        full_sweep(0, 0);
        end_case();

        begin_case("flat_zero_threshold");
        model.threshold_db = 0.0;
        set_flat();
        full_sweep(0, 0);
        model.threshold_db = ThresholdDb;
        end_case();

        // With decision noise bounded under the gain step (and the threshold plus that bound
        // under two steps), a code on the rising side can lose only to the code just below it
        // and no code on the falling side can win against the peak, so the held code is the
        // peak or one of its neighbours.
        held_beside_peak = 0;
        model.noise_bound_db = NoiseBoundDb;
        for (int seed = 1; seed <= NoiseSeeds; seed++) begin
            model.seed = seed;
            for (int peak = 0; peak < 16; peak++) begin
                begin_case($sformatf("noisy_peak_%0d_seed_%0d", peak, seed));
                set_peak(peak, NoisyStepDb);
                full_sweep(peak, 1);
                if (held_code !== 4'(peak)) held_beside_peak++;
                end_case();
            end
        end
        model.noise_bound_db = 0.0;
        $display("noisy comparator: %0d of %0d sweeps held a neighbour of the peak", held_beside_peak,
                 16 * NoiseSeeds);

        // en dropped mid-sweep, then a fresh sweep on another curve
        begin_case("reenable_mid_sweep");
        set_peak(12);
        raise_en();
        check_sweep(19, 12, 0);
        drop_en(6);
        set_peak(3);
        full_sweep(3, 0);
        end_case();

        // en falls in the low half of cycle 28
        begin_case("reenable_after_two_cycles");
        set_peak(13);
        raise_en();
        check_sweep(27, 13, 0);
        drop_en(2);
        set_peak(8);
        full_sweep(8, 0);
        end_case();

        // en falls in the low half of every cycle of a sweep in turn and rises two or three
        // cycles later
        for (int low_cycles = 2; low_cycles <= 3; low_cycles++) begin
            for (int drop = 0; drop <= LastCheckedCycle; drop++) begin
                begin_case($sformatf("reenable_%0d_low_at_cycle_%0d", low_cycles, drop));
                set_peak(15 - drop % 16);
                raise_en();
                check_sweep(drop - 1, 15 - drop % 16, 0);
                drop_en(low_cycles);
                set_peak(drop % 16);
                full_sweep(drop % 16, 0);
                end_case();
            end
        end

        // Reset mid-sweep with en held high: the sweep after release counts from the first
        // rising edge after rst_n rises.
        begin_case("reset_mid_sweep");
        set_peak(11);
        raise_en();
        check_sweep(14, 11, 0);
        wait_low();
        rst_n = 1'b0;
        #1;
        expect_reset_state("just after rst_n fell");
        for (int n = 0; n < 3; n++) begin
            @(posedge clk);
            #(HalfPeriod / 2);
            expect_reset_state($sformatf("cycle %0d of reset", n));
        end
        set_peak(4);
        wait_low();
        code_before = code;
        rst_n = 1'b1;
        check_sweep(LastCheckedCycle, 4, 0);
        drop_en(6);
        end_case();

        // manual passes code_in straight through and keeps the sweep off
        begin_case("manual");
        set_peak(9);
        wait_low();
        manual = 1'b1;
        #1;
        expect_manual("after manual rose");
        raise_en();
        for (int n = 0; n < 48; n++) begin
            @(posedge clk);
            #(HalfPeriod / 5);
            code_in = 4'((5 * n + 3) % 16);
            #1;
            expect_manual($sformatf("cycle %0d, high half", n));
            #(HalfPeriod);
            code_in = 4'((7 * n + 6) % 16);
            #1;
            expect_manual($sformatf("cycle %0d, low half", n));
        end
        drop_en(6);
        wait_low();
        manual = 1'b0;
        full_sweep(9, 0);
        end_case();

        // manual rises in every cycle of a sweep in turn, in the low half on even cycles and the
        // high half on odd ones, and falls four cycles after it stops the sequencer
        for (int rise = 0; rise <= LastCheckedCycle; rise++) begin
            begin_case($sformatf("manual_at_cycle_%0d", rise));
            manual_interrupt(rise, rise % 2 == 1, 4, (5 * rise + 2) % 16, (7 * rise + 9) % 16);
            end_case();
        end

        begin_case("manual_long_after_done");
        manual_interrupt(40, 1'b0, 20, 12, 5);
        end_case();

        begin_case("manual_with_en_low_holds");
        manual_then_idle(10);
        set_peak(6);
        full_sweep(6, 0);
        end_case();

        $display("%0d cases, %0d failed", cases, failed_cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case ends the run without a failures line
    initial begin
        #5ms;
        $display("the bench ran past its time limit");
        $fatal(1);
    end

endmodule

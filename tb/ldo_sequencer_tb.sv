// Self-checking testbench of ldo_sequencer around the window model

`timescale 1ns / 1ps

module ldo_sequencer_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int DONE_LIMIT = 100;
    localparam int DONE_EXPECTED = 74;
    localparam int RUN_CYCLES = 110;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tm_en = 1'b0;
    logic win_hi;
    logic win_lo;
    logic sink_hi;
    logic done;
    logic pass;

    int failures = 0;

    real edge_bump[2] = '{0.05, -0.05};
    string edge_name[2] = '{"high", "low"};

    always #(PERIOD_NS / 2) clk = ~clk;

    ldo_sequencer dut (.*);

    window_model plant (
        .tm_en(tm_en),
        .sink_hi(sink_hi),
        .win_hi(win_hi),
        .win_lo(win_lo)
    );

    function automatic bit sink_expected(int cycle);
        return (cycle >= 8 && cycle < 24) || (cycle >= 40 && cycle < 56);
    endfunction

    task automatic check(string name, bit ok, string message);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, message);
        end
    endtask

    task automatic plant_nominal();
        plant.offset_v = 0.0;
        plant.load_reg_v_per_a = 1.0;
        plant.undershoot_v_per_a = 3.0;
        plant.settle_tau_ns = 2000.0;
        plant.bump_v = 0.0;
        plant.bump_from = 0;
        plant.bump_to = 0;
        plant.stuck_high = 1'b0;
        plant.stuck_low = 1'b0;
    endtask

    // Resets, releases on a falling edge and samples each cycle on the next
    // falling edge, so the cycle number is the count of rising edges since release.
    task automatic run_sequence(input bit enable, input real bump_v, input real bump_first,
                                input real bump_cycles, output int done_cycle,
                                output logic pass_at_done, output int sink_errors,
                                output int unstable);
        realtime release_time;

        tm_en = enable;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        plant.bump_v = bump_v;
        plant.bump_from = release_time + bump_first * PERIOD_NS;
        plant.bump_to = release_time + (bump_first + bump_cycles) * PERIOD_NS;

        done_cycle = -1;
        pass_at_done = 1'bx;
        sink_errors = 0;
        unstable = 0;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(negedge clk);
            if (sink_hi !== (enable && sink_expected(cycle)))
                sink_errors++;
            if (done_cycle < 0) begin
                if (done === 1'b1) begin
                    done_cycle = cycle;
                    pass_at_done = pass;
                end else if (done !== 1'b0 || pass !== 1'b0) begin
                    unstable++;
                end
            end else if (done !== 1'b1 || pass !== pass_at_done) begin
                unstable++;
            end
        end
    endtask

    task automatic run_case(string name, bit expect_pass, input real bump_v = 0.0,
                            input real bump_first = 0.0, input real bump_cycles = 0.0);
        int done_cycle;
        logic pass_at_done;
        int sink_errors;
        int unstable;

        run_sequence(1'b1, bump_v, bump_first, bump_cycles, done_cycle, pass_at_done,
                     sink_errors, unstable);
        check(name, done_cycle > 0, "done never rose");
        check(name, done_cycle <= DONE_LIMIT,
              $sformatf("done rose on cycle %0d, limit %0d", done_cycle, DONE_LIMIT));
        check(name, done_cycle < 0 || done_cycle == DONE_EXPECTED,
              $sformatf("done rose on cycle %0d, designed for %0d", done_cycle, DONE_EXPECTED));
        check(name, pass_at_done === expect_pass,
              $sformatf("pass %b with done, expected %b", pass_at_done, expect_pass));
        check(name, sink_errors == 0,
              $sformatf("sink_hi differs from the step plan on %0d cycles", sink_errors));
        check(name, unstable == 0,
              $sformatf("done or pass moved outside its rise on %0d cycles", unstable));
    endtask

    initial begin
        int done_cycle;
        logic pass_at_done;
        int sink_errors;
        int unstable;

        watchdog();
        plant_nominal();
        repeat (2) @(negedge clk);

        // intact regulator, 15 mV dip on each 4.9 mA step
        run_case("intact", 1'b1);

        // excursions inside the counted window
        plant_nominal();
        run_case("excursion_high", 1'b0, 0.05, 30.3, 3.0);

        plant_nominal();
        plant.undershoot_v_per_a = 12.0;
        run_case("excursion_low", 1'b0);

        plant_nominal();
        run_case("single_cycle_low", 1'b0, -0.05, 45.3, 1.0);

        plant_nominal();
        run_case("excursion_last_step", 1'b0, -0.05, 70.3, 1.0);

        // comparator outputs stuck
        plant_nominal();
        plant.stuck_high = 1'b1;
        run_case("window_stuck_high", 1'b0);

        plant_nominal();
        plant.stuck_low = 1'b1;
        run_case("window_stuck_low", 1'b0);

        // edges of the counted window, samples of cycles 8 to 71, on both comparators
        foreach (edge_bump[i]) begin
            plant_nominal();
            run_case($sformatf("window_first_cycle_%s", edge_name[i]), 1'b0, edge_bump[i], 8.3, 1.0);

            plant_nominal();
            run_case($sformatf("window_last_cycle_%s", edge_name[i]), 1'b0, edge_bump[i], 71.3, 1.0);

            plant_nominal();
            run_case($sformatf("before_window_%s", edge_name[i]), 1'b1, edge_bump[i], 7.3, 1.0);

            plant_nominal();
            run_case($sformatf("after_window_%s", edge_name[i]), 1'b1, edge_bump[i], 72.3, 1.0);
        end

        // excursions outside the counted window are ignored
        plant_nominal();
        run_case("excursion_during_wait", 1'b1, 0.05, 1.3, 4.0);

        plant_nominal();
        run_case("excursion_after_done", 1'b1, -0.05, 80.3, 10.0);

        // test mode off
        plant_nominal();
        run_sequence(1'b0, 0.0, 0.0, 0.0, done_cycle, pass_at_done, sink_errors, unstable);
        check("tm_en_low", done_cycle < 0, $sformatf("done rose on cycle %0d", done_cycle));
        check("tm_en_low", sink_errors == 0,
              $sformatf("sink_hi was not low on %0d cycles", sink_errors));
        check("tm_en_low", unstable == 0, $sformatf("pass not low on %0d cycles", unstable));

        // test mode dropped in the first high step, then restarted
        plant_nominal();
        tm_en = 1'b1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (12) @(negedge clk);
        check("tm_en_drop", sink_hi === 1'b1, "sink_hi not high in the first step");
        tm_en = 1'b0;
        #1;
        check("tm_en_drop", sink_hi === 1'b0, "sink_hi still high after tm_en fell");
        repeat (5) @(negedge clk);
        check("tm_en_drop", sink_hi === 1'b0 && done === 1'b0 && pass === 1'b0,
              "outputs not cleared with tm_en low");
        tm_en = 1'b1;
        done_cycle = -1;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(negedge clk);
            if (done_cycle < 0 && done === 1'b1) begin
                done_cycle = cycle;
                pass_at_done = pass;
            end
        end
        check("tm_en_drop", done_cycle == DONE_EXPECTED,
              $sformatf("restarted sequence finished on cycle %0d", done_cycle));
        check("tm_en_drop", pass_at_done === 1'b1, "restarted sequence did not pass");

        $display("failures = %0d", failures);
        $finish;
    end

    task automatic watchdog();
        fork
            begin
                #(5000.0 * PERIOD_NS);
                $display("ERROR: testbench did not finish");
                $fatal(1);
            end
        join_none
    endtask

endmodule

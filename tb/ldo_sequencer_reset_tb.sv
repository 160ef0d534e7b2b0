// Reset test of ldo_sequencer from an unknown start

`timescale 1ns / 1ps

module ldo_sequencer_reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real SAMPLE_NS = 50.0;

    // every input starts unknown, the clock too
    logic clk;
    logic rst_n;
    logic tm_en;
    logic win_hi;
    logic win_lo;
    logic sink_hi;
    logic done;
    logic pass;

    logic clock_on = 1'b0;
    logic checking = 1'b0;
    bit [2:0] unknown;
    int samples = 0;

    ldo_sequencer dut (.*);

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) clk = 1'b0;
        #(PERIOD_NS / 2) clk = 1'b1;
    end

    // sampler, every 50 ns and on every output change once reset is asserted
    task automatic sample(string where);
        logic [2:0] outputs;
        string names[3] = '{"pass", "done", "sink_hi"};

        outputs = {sink_hi, done, pass};
        samples++;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN %s is %b at %0t ns (%s)", names[bit_index],
                         outputs[bit_index], $time, where);
            end
        end
    endtask

    always #(SAMPLE_NS) if (checking) sample("periodic");
    always @(sink_hi or done or pass) if (checking) sample("change");

    task automatic run_cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        unknown = '0;
        #(3 * SAMPLE_NS);

        // asynchronous reset with the clock and every input unknown
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        sample("reset asserted");
        #(4 * SAMPLE_NS);

        // clock starts under reset, inputs still unknown
        clk = 1'b0;
        clock_on = 1'b1;
        run_cycles(3);

        // known inputs, release in test mode with no excursion
        tm_en = 1'b1;
        win_hi = 1'b0;
        win_lo = 1'b0;
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(90);
        if (done !== 1'b1 || pass !== 1'b1)
            $display("NOTE: intact sequence gave done %b pass %b", done, pass);

        // excursions during a second sequence
        tm_en = 1'b0;
        run_cycles(2);
        tm_en = 1'b1;
        run_cycles(20);
        win_lo = 1'b1;
        run_cycles(3);
        win_lo = 1'b0;
        run_cycles(70);

        // reset in mid-sequence, then test mode off
        tm_en = 1'b1;
        rst_n = 1'b0;
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(30);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #(PERIOD_NS / 4) tm_en = 1'b0;
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(20);

        checking = 1'b0;
        if (samples < 1000) begin
            $display("ERROR: only %0d samples taken", samples);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

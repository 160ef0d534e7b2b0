// Behavioural regulator output and +-3% window comparators

`timescale 1ns / 1ps

module window_model (
    input  logic tm_en,
    input  logic sink_hi,
    output logic win_hi,
    output logic win_lo
);

    localparam real VNOM = 1.20;
    localparam real THRESHOLD_HIGH = 1.236;
    localparam real THRESHOLD_LOW = 1.164;
    localparam real SINK_LOW_A = 1.0e-4;
    localparam real SINK_HIGH_A = 5.0e-3;
    localparam real STEP_NS = 20.0;

    // set by the testbench for each case
    real offset_v = 0.0;
    real load_reg_v_per_a = 1.0;      // 1 mV/mA
    real undershoot_v_per_a = 3.0;    // 15 mV on the 4.9 mA step
    real settle_tau_ns = 2000.0;
    real bump_v = 0.0;                // extra excursion between bump_from and bump_to
    realtime bump_from = 0;
    realtime bump_to = 0;
    bit stuck_high = 0;
    bit stuck_low = 0;

    real vout;
    real transient_v;
    real load_a;
    real last_load_a;

    initial begin
        transient_v = 0.0;
        last_load_a = 0.0;
        vout = VNOM;
        win_hi = 1'b0;
        win_lo = 1'b0;
        forever begin
            #(STEP_NS);

            load_a = tm_en ? (sink_hi ? SINK_HIGH_A : SINK_LOW_A) : 0.0;
            if (load_a != last_load_a)
                transient_v = transient_v - undershoot_v_per_a * (load_a - last_load_a);
            last_load_a = load_a;
            transient_v = transient_v * $exp(-STEP_NS / settle_tau_ns);

            vout = VNOM + offset_v - load_reg_v_per_a * load_a + transient_v;
            if ($realtime >= bump_from && $realtime < bump_to)
                vout = vout + bump_v;

            // comparators are held low in normal mode
            win_hi = tm_en && (stuck_high || vout > THRESHOLD_HIGH);
            win_lo = tm_en && (stuck_low || vout < THRESHOLD_LOW);
        end
    end

endmodule

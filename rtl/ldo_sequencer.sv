// Test-mode sequencer of the regulator. After reset is released with tm_en high
// it waits 8 cycles at the 0.1 mA sink level, then toggles sink_hi every 16 cycles
// for four steps and counts every cycle on which the synchronised window
// comparators see VOUT outside +-3%. We don't blank the settling after a step,
// because the undershoot of a 4.9 mA step is budgeted well inside the window.
// Done rises on cycle 74 (the last step ends on 72, plus the synchroniser) with
// pass set when nothing was counted, and tm_en low holds everything cleared.

`timescale 1ns / 1ps

module ldo_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic tm_en,
    input  logic win_hi,
    input  logic win_lo,
    output logic sink_hi,
    output logic done,
    output logic pass
);

    localparam int WAIT_CYCLES = 8;
    localparam int STEP_CYCLES = 16;
    localparam int STEPS = 4;
    localparam int SYNC_STAGES = 2;

    // cycle numbers counted from reset release
    localparam int LAST_STEP_END = WAIT_CYCLES + STEPS * STEP_CYCLES;  // 72
    localparam int COUNT_FIRST = WAIT_CYCLES + SYNC_STAGES;            // 10
    localparam int DONE_AT = LAST_STEP_END + SYNC_STAGES;              // 74

    logic [6:0] cycle;
    logic [6:0] excursions;
    logic [SYNC_STAGES-1:0] hi_sync;
    logic [SYNC_STAGES-1:0] lo_sync;
    logic sink_level;

    logic toggle;
    logic counting;
    logic outside;

    // window synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_sync <= '0;
            lo_sync <= '0;
        end else begin
            hi_sync <= {hi_sync[SYNC_STAGES-2:0], win_hi};
            lo_sync <= {lo_sync[SYNC_STAGES-2:0], win_lo};
        end
    end

    assign outside = hi_sync[SYNC_STAGES-1] | lo_sync[SYNC_STAGES-1];

    // steps begin on cycles 8, 24, 40 and 56
    assign toggle = (cycle >= 7'(WAIT_CYCLES - 1)) && (cycle < 7'(LAST_STEP_END - 1))
                    && (cycle[3:0] == 4'((WAIT_CYCLES - 1) % STEP_CYCLES));
    assign counting = (cycle >= 7'(COUNT_FIRST)) && (cycle < 7'(DONE_AT));

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            excursions <= '0;
            sink_level <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (!tm_en) begin
            cycle <= '0;
            excursions <= '0;
            sink_level <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (!done) begin
            cycle <= cycle + 7'd1;
            if (toggle)
                sink_level <= ~sink_level;
            if (counting && outside)
                excursions <= excursions + 7'd1;
            if (cycle == 7'(DONE_AT - 1)) begin
                done <= 1'b1;
                pass <= (excursions == '0) && !outside;
            end
        end
    end

    // tm_en gates the sink at once, without waiting for a clock edge
    assign sink_hi = sink_level & tm_en;

endmodule

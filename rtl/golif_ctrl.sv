// -----------------------------------------------------------------------------
// golif_ctrl.sv: Golif tap select, test mode and output valid
// -----------------------------------------------------------------------------
// Clock: 32.768 kHz nominal, 16 kHz to 40 kHz. The range holds a watch crystal
// and an untrimmed on-chip RC oscillator (-50% to +22%). Every count below is
// sized at 40 kHz, so it only grows longer at a slower clock (valid_o waits
// 1.0 s at 16 kHz).
`timescale 1ns / 1ps

module golif_ctrl #(
    // VOUT settling at slow_cold from the mode_settle bench (schematic OTA,
    // extracted bias array): 329.6 ms after power-up, 57.7 ms after a tap
    // change, 70.2 ms after leaving test mode. fast_hot power-up takes
    // 275.7 ms. 400 ms covers the worst of them with 21% to spare.
    parameter int SETTLE_MS    = 400,
    parameter int CLOCK_MAX_HZ = 40_000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_i,
    input  logic test_i,
    output logic sel_g_o,
    output logic sel_m_o,
    output logic tm_o,
    output logic valid_o
);

    // ---------------------------------------------------------------- counts
    // Both selects stay low for four periods on every tap change, 100 us at
    // 40 kHz. With both low the switch array parks g_a's inputs and output on
    // VCM, and the gap lets g_a's nA internal nodes settle there before the new
    // tap closes. The gap must exceed the two synchroniser stages, so that the
    // first select after reset already follows mode_i.
    localparam int GAP_CYCLES    = 4;
    localparam int SETTLE_CYCLES = SETTLE_MS * CLOCK_MAX_HZ / 1000;
    localparam int GAP_WIDTH     = $clog2(GAP_CYCLES + 1);
    localparam int SETTLE_WIDTH  = $clog2(SETTLE_CYCLES + 1);

    // ---------------------------------------------------------------- reset
    // Asserted at once, released on the second rising edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------- input synchronisers
    logic [1:0] mode_sync;
    logic [1:0] test_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_sync <= 2'b00;
            test_sync <= 2'b00;
        end else begin
            mode_sync <= {mode_sync[0], mode_i};
            test_sync <= {test_sync[0], test_i};
        end

    // ---------------------------------------------------------------- next state
    logic                    mode_q;
    logic [GAP_WIDTH-1:0]    gap_count;
    logic [SETTLE_WIDTH-1:0] settle_count;

    logic                    mode_change;
    logic                    settle_hold;
    logic [GAP_WIDTH-1:0]    gap_next;
    logic [SETTLE_WIDTH-1:0] settle_next;

    assign mode_change = mode_sync[1] != mode_q;

    // The count restarts on the edge that raises the new select or lowers tm_o.
    assign settle_hold = mode_change || gap_count != '0 || test_sync[1] || tm_o;

    always_comb begin
        if (mode_change)           gap_next = GAP_WIDTH'(GAP_CYCLES);
        else if (gap_count != '0)  gap_next = gap_count - 1'b1;
        else                       gap_next = '0;

        if (settle_hold)              settle_next = SETTLE_WIDTH'(SETTLE_CYCLES);
        else if (settle_count != '0)  settle_next = settle_count - 1'b1;
        else                          settle_next = '0;
    end

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_q       <= 1'b0;
            gap_count    <= GAP_WIDTH'(GAP_CYCLES);
            settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES);
            sel_g_o      <= 1'b0;
            sel_m_o      <= 1'b0;
            tm_o         <= 1'b0;
            valid_o      <= 1'b0;
        end else begin
            mode_q       <= mode_sync[1];
            gap_count    <= gap_next;
            settle_count <= settle_next;
            sel_g_o      <= gap_next == '0 && !mode_sync[1];
            sel_m_o      <= gap_next == '0 &&  mode_sync[1];
            tm_o         <= test_sync[1];
            valid_o      <= settle_next == '0;
        end

endmodule

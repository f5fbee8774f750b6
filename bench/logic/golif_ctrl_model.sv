// -----------------------------------------------------------------------------
// golif_ctrl_model.sv: cycle-level reference model of golif_ctrl
// -----------------------------------------------------------------------------
// Behavioural, from the logic's datasheet rules rather than its registers. Each
// output is a function of edge numbers: the edge of the last tap change, the
// edge where tm fell, the current edge.
`timescale 1ns / 1ps

module golif_ctrl_model #(
    parameter int GAP    = 4,
    parameter int SETTLE = 16_000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_i,
    input  logic test_i,
    output logic sel_g,
    output logic sel_m,
    output logic tm,
    output logic valid
);

    localparam longint NEVER = -64'sd1_000_000_000;

    int     reset_edges;     // edges with rst_n high since it was last low
    longint edge_number;     // edges since the internal reset was released
    logic   mode_last, mode_before;
    logic   test_last, test_before;
    logic   mode_applied;
    longint change_edge;
    longint tm_fall_edge;
    logic   mode_seen, test_seen, select_on;
    longint settle_from;

    // Event counts for the testbench's coverage
    int valid_rises;
    int tap_changes;
    int test_entries;
    int resets;

    task automatic clear();
        reset_edges  = 0;
        edge_number  = 0;
        mode_last    = 1'b0;
        mode_before  = 1'b0;
        test_last    = 1'b0;
        test_before  = 1'b0;
        mode_applied = 1'b0;
        change_edge  = 0;
        tm_fall_edge = NEVER;
        sel_g        = 1'b0;
        sel_m        = 1'b0;
        tm           = 1'b0;
        valid        = 1'b0;
    endtask

    initial begin
        clear();
        valid_rises  = 0;
        tap_changes  = 0;
        test_entries = 0;
        resets       = 0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (reset_edges > 0 || edge_number > 0) resets = resets + 1;
            clear();
        end else if (reset_edges < 2) begin
            // Released on the second edge, which is edge 0
            reset_edges = reset_edges + 1;
        end else begin
            edge_number = edge_number + 1;

            // Inputs as the logic sees them, sampled two edges back
            mode_seen   = mode_before;
            test_seen   = test_before;
            mode_before = mode_last;
            test_before = test_last;
            mode_last   = mode_i;
            test_last   = test_i;

            // Tap change
            if (mode_seen != mode_applied) begin
                mode_applied = mode_seen;
                change_edge  = edge_number;
                tap_changes  = tap_changes + 1;
            end

            // Test mode
            if (tm && !test_seen) tm_fall_edge = edge_number;
            if (!tm && test_seen) test_entries = test_entries + 1;
            tm = test_seen;

            // Selects after the gap
            select_on = edge_number - change_edge >= GAP;
            sel_g     = select_on && !mode_applied;
            sel_m     = select_on &&  mode_applied;

            // Valid once settled from the later of select rise and tm fall
            settle_from = change_edge + GAP;
            if (tm_fall_edge > settle_from) settle_from = tm_fall_edge;
            if (select_on && !tm && edge_number - settle_from >= SETTLE) begin
                if (!valid) valid_rises = valid_rises + 1;
                valid = 1'b1;
            end else begin
                valid = 1'b0;
            end
        end
    end

endmodule

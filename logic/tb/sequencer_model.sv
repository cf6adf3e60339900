`timescale 1ns/1ps

module sequencer_model #(
    parameter int  ENTRY_CYCLES = 5,
    parameter int  EXIT_CYCLES = 4,
    parameter int  HOLD_CYCLES = 16,
    parameter real CLEAR_DELAY = 10.0
) (
    input  logic [9:0] CODE1,
    input  logic [9:0] CODE2,
    input  logic [9:0] CODE3,
    input  logic [9:0] CODE4,
    input  logic       TEST,
    input  logic       TCLK,
    input  logic       TRSTN,
    output logic [9:0] ENABLE1,
    output logic [9:0] ENABLE2,
    output logic [9:0] ENABLE3,
    output logic [9:0] ENABLE4,
    output logic [3:0] SEL,
    output logic       TERM,
    output logic       CODE_BLOCKED
);

    localparam int ROW_COUNT = 16;
    localparam int LAST_CYCLE = ENTRY_CYCLES + ROW_COUNT * HOLD_CYCLES;

    logic [39:0] rows [0:ROW_COUNT-1];
    string       row_file;

    // test rows
    initial begin
        if (!$value$plusargs("rows=%s", row_file)) begin
            $fatal(1, "sequencer_model: no +rows=FILE given");
        end
        $readmemh(row_file, rows);
        for (int index = 0; index < ROW_COUNT; index++) begin
            if ($isunknown(rows[index])) begin
                $fatal(1, "sequencer_model: row %0d missing from %s", index, row_file);
            end
        end
    end

    // clear without a clock, once TRSTN has stayed low for CLEAR_DELAY
    int   reset_count;
    logic power_clear;

    initial begin
        reset_count = 0;
        power_clear = 1'b0;
    end

    task automatic clear_after(input int count);
        #(CLEAR_DELAY);
        if (count == reset_count && TRSTN === 1'b0) power_clear = 1'b1;
    endtask

    always @(negedge TRSTN) begin
        reset_count++;
        fork
            clear_after(reset_count);
        join_none
    end

    always @(posedge TRSTN) begin
        reset_count++;
        power_clear = 1'b0;
    end

    // blocking flag, set at once by TEST or TRSTN and cleared when the exit ends
    logic blocked;

    always @(TEST or TRSTN) begin
        if (TEST !== 1'b0 || TRSTN !== 1'b1) blocked = 1'b1;
    end

    // synchroniser
    logic test_first;
    logic test_seen;

    always @(posedge TCLK or posedge power_clear) begin
        if (power_clear || !TRSTN) begin
            test_first <= 1'b0;
            test_seen  <= 1'b0;
        end else begin
            test_first <= TEST;
            test_seen  <= test_first;
        end
    end

    // test state
    // running is set from entry to exit, elapsed counts TCLK edges from entry, and exit_left
    // counts down the exit, which reset and a blocked flag without TEST also start
    logic terminated;
    logic running;
    int   elapsed;
    int   exit_left;

    always @(posedge TCLK or posedge power_clear) begin
        if (power_clear || !TRSTN) begin
            terminated <= 1'b1;
            running    <= 1'b0;
            elapsed    <= 0;
            exit_left  <= EXIT_CYCLES;
        end else if (!terminated) begin
            if (test_seen) begin
                terminated <= 1'b1;
                running    <= 1'b1;
                elapsed    <= 0;
            end else if (blocked) begin
                terminated <= 1'b1;
                running    <= 1'b0;
                exit_left  <= EXIT_CYCLES;
            end
        end else if (running) begin
            if (!test_seen) begin
                running   <= 1'b0;
                exit_left <= EXIT_CYCLES;
            end else if (elapsed < LAST_CYCLE) begin
                elapsed <= elapsed + 1;
            end
        end else if (test_seen) begin
            running <= 1'b1;
            elapsed <= 0;
        end else begin
            exit_left <= exit_left - 1;
            if (exit_left <= 1) begin
                terminated <= 1'b0;
                if (TEST === 1'b0 && TRSTN === 1'b1) blocked = 1'b0;
            end
        end
    end

    // outputs
    int          row;
    logic [39:0] row_word;

    assign row = (running && elapsed >= ENTRY_CYCLES && elapsed < LAST_CYCLE)
               ? (elapsed - ENTRY_CYCLES) / HOLD_CYCLES : -1;
    assign row_word = row >= 0 ? rows[row] : '0;

    assign {ENABLE4, ENABLE3, ENABLE2, ENABLE1} = blocked ? row_word : {CODE4, CODE3, CODE2, CODE1};
    assign SEL  = row >= 0 ? 4'b0001 << (row / 4) : 4'b0000;
    assign TERM = terminated;
    assign CODE_BLOCKED = blocked;

endmodule

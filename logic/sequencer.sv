`timescale 1ns/1ps

// bit orders
//   CODEk[2:0], ENABLEk[2:0]   binary cells of weight 1, 2, 4 (bit 0 is weight 1)
//   CODEk[9:3], ENABLEk[9:3]   unary cells of weight 8, thermometer filled from bit 3 up
//   test_row()[10k-1:10k-10]   way k (way 1 in bits 9:0)
//   SEL[k-1]                   detector of way k, one-hot
//   way, step                  0 to 3 for way 1 to 4 and start, step, unary, full rows

module sequencer (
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
    output logic       TERM
);

    `include "code_rows.svh"

    localparam int HOLD_CYCLES = 16;
    localparam int SETTLE_CYCLES = 4;
    localparam int EXIT_CYCLES = 4;
    localparam int CLEAR_STAGES = 48;

    // simulation stand-in for the delay chain, a little under its shortest routed delay
    localparam real CLEAR_DELAY = 10.0;

    typedef enum logic [1:0] {MISSION, ENTRY, ROWS, EXIT} phase_t;

    logic        trstn_late;
    logic        clear_n;
    logic        flag_set;
    logic        test_flag;
    logic [1:0]  test_sync;
    logic        test_seen;
    phase_t      phase;
    phase_t      phase_next;
    logic [1:0]  way;
    logic [1:0]  way_next;
    logic [1:0]  step;
    logic [1:0]  step_next;
    logic [3:0]  count;
    logic [3:0]  count_next;
    logic        done;
    logic        done_next;
    logic        term;
    logic [39:0] row_next;
    logic [3:0]  row_select;
    logic [3:0]  select_next;

    // power-up clear
    // TRSTN clears the registers asynchronously only after it has been low for longer than the
    // delay chain, which is longer than a TCLK period. With TCLK running, the synchronous clear at
    // the next edge has then already acted, so the enables still change only at TCLK edges.
    // The chain sets the slowest TCLK for which that holds (clear_delay figures of the flow).
`ifdef SYNTHESIS
    logic [CLEAR_STAGES:0] clear_chain;

    assign clear_chain[0] = TRSTN;
    for (genvar stage = 0; stage < CLEAR_STAGES; stage++) begin : clear_delay
        sg13g2_dlygate4sd3_1 delay (.A(clear_chain[stage]), .X(clear_chain[stage + 1]));
    end
    assign trstn_late = clear_chain[CLEAR_STAGES];
`else
    // the chain's nodes power up low with TRSTN, so a power-up with TRSTN low clears at once
    logic trstn_chain = 1'b0;
    always @(TRSTN) trstn_chain <= #(CLEAR_DELAY) TRSTN;
    assign trstn_late = trstn_chain;
`endif
    assign clear_n = TRSTN | trstn_late;

    // the enables' own clear, a tree of fixed buffers that routing leaves alone, so that with
    // TCLK stopped the enables fall within the skew that the code drivers' offsets cover
    logic [4:0] enable_clear;
`ifdef SYNTHESIS
    logic enable_clear_in;
    logic enable_clear_trunk;

    sg13g2_or2_2 enable_clear_gate (.A(TRSTN), .B(trstn_late), .X(enable_clear_in));
    sg13g2_buf_16 enable_clear_root (.A(enable_clear_in), .X(enable_clear_trunk));
    for (genvar leaf = 0; leaf < 5; leaf++) begin : enable_clear_leaf
        sg13g2_buf_8 buffer (.A(enable_clear_trunk), .X(enable_clear[leaf]));
    end
`else
    assign enable_clear = {5{clear_n}};
`endif

    // code flag
    // set without a clock, so CODE is held off at power-up and with TCLK stopped
    assign flag_set = TEST | !TRSTN;

    always_ff @(posedge TCLK or posedge flag_set) begin
        if (flag_set) begin
            test_flag <= 1'b1;
        end else begin
            test_flag <= phase_next != MISSION;
        end
    end

    // TEST synchroniser
    always_ff @(posedge TCLK or negedge clear_n) begin
        if (!clear_n) begin
            test_sync <= '0;
        end else begin
            test_sync <= TRSTN ? {test_sync[0], TEST} : 2'b00;
        end
    end

    assign test_seen = test_sync[1];

    // test mode phases
    // the flag, set before the synchroniser sees TEST, starts an exit, so a TEST pulse too short to
    // be synchronised still ends with the exit's cycles. entry from there turns the termination on
    // before the first row, and the exit holds every enable low with the termination on for
    // EXIT_CYCLES edges after the synchroniser sees TEST low. TRSTN at an edge holds the sequencer
    // at the start of the exit.
    always_comb begin
        phase_next  = phase;
        way_next    = way;
        step_next   = step;
        count_next  = count;
        done_next   = done;
        row_next    = '0;
        select_next = '0;

        case (phase)
            MISSION: begin
                if (test_seen) begin
                    phase_next = ENTRY;
                    count_next = '0;
                end else if (test_flag) begin
                    phase_next = EXIT;
                    count_next = '0;
                end
            end

            ENTRY: begin
                if (!test_seen) begin
                    phase_next = EXIT;
                    count_next = '0;
                end else if (count == 4'(SETTLE_CYCLES - 1)) begin
                    phase_next = ROWS;
                    way_next   = '0;
                    step_next  = '0;
                    count_next = '0;
                    done_next  = 1'b0;
                end else begin
                    count_next = count + 4'd1;
                end
            end

            ROWS: begin
                if (!test_seen) begin
                    phase_next = EXIT;
                    count_next = '0;
                end else if (!done) begin
                    row_next    = test_row(way, step);
                    select_next = 4'b0001 << way;
                    count_next  = count + 4'd1;
                    if (count == 4'(HOLD_CYCLES - 1)) begin
                        step_next = step + 2'd1;
                        if (step == 2'd3) begin
                            way_next = way + 2'd1;
                            if (way == 2'd3) begin
                                done_next = 1'b1;
                            end
                        end
                    end
                end
            end

            EXIT: begin
                if (test_seen) begin
                    phase_next = ENTRY;
                    count_next = '0;
                end else if (count == 4'(EXIT_CYCLES - 1)) begin
                    phase_next = MISSION;
                    count_next = '0;
                end else begin
                    count_next = count + 4'd1;
                end
            end
        endcase

        if (!TRSTN) begin
            phase_next  = EXIT;
            count_next  = '0;
            row_next    = '0;
            select_next = '0;
        end
    end

    always_ff @(posedge TCLK or negedge clear_n) begin
        if (!clear_n) begin
            phase      <= EXIT;
            term       <= 1'b1;
            way        <= '0;
            step       <= '0;
            count      <= '0;
            done       <= 1'b0;
            row_select <= '0;
        end else begin
            phase      <= phase_next;
            term       <= phase_next != MISSION;
            way        <= way_next;
            step       <= step_next;
            count      <= count_next;
            done       <= done_next;
            row_select <= select_next;
        end
    end

    // outputs
    // each enable has its own row register and gate, kept apart in synthesis so that equal rows
    // share no register and every bit sees the same load
    logic [39:0] code_word;
    logic [39:0] enable_word;

    assign code_word = {CODE4, CODE3, CODE2, CODE1};

    for (genvar index = 0; index < 40; index++) begin : enable_bits
        enable_stage stage (
            .clock  (TCLK),
            .clear_n(enable_clear[index / 8]),
            .row    (row_next[index]),
            .code   (code_word[index]),
            .pass   (!test_flag),
            .enable (enable_word[index])
        );
    end

    assign {ENABLE4, ENABLE3, ENABLE2, ENABLE1} = enable_word;
    assign SEL  = row_select;
    assign TERM = term;

endmodule

// one enable: CODE passes with the flag clear, and the registered row is zero outside test mode
// the register and gate are the kit's double-strength cells, so the short wires between them and
// to the port buffer move the delay of every bit alike
(* keep_hierarchy *)
module enable_stage (
    input  logic clock,
    input  logic clear_n,
    input  logic row,
    input  logic code,
    input  logic pass,
    output logic enable
);

    logic row_enable;

`ifdef SYNTHESIS
    sg13g2_dfrbpq_2 register (.CLK(clock), .D(row), .RESET_B(clear_n), .Q(row_enable));
    sg13g2_a21o_2 gate (.A1(code), .A2(pass), .B1(row_enable), .X(enable));
`else
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) begin
            row_enable <= 1'b0;
        end else begin
            row_enable <= row;
        end
    end

    assign enable = row_enable | (code & pass);
`endif

endmodule

`timescale 1ns/1ps

// bit orders
//   CODEk[2:0], ENABLEk[2:0]   binary cells of weight 1, 2, 4 (bit 0 is weight 1)
//   CODEk[9:3], ENABLEk[9:3]   unary cells of weight 8, thermometer filled from bit 3 up
//   test_row()[10k-1:10k-10]   way k (way 1 in bits 9:0)
//   SEL[k-1]                   detector of way k, one-hot
//   way, step                  0 to 3 for way 1 to 4 and start, step, unary, full rows
//   TERM                       rfout termination on, and the enables taken from the test rows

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

    typedef enum logic [1:0] {MISSION, ENTRY, ROWS, EXIT} phase_t;

    logic [1:0]  test_sync;
    phase_t      phase;
    logic [1:0]  way;
    logic [1:0]  step;
    logic [3:0]  count;
    logic        done;
    logic        term;
    logic [39:0] row_enable;
    logic [3:0]  row_select;

    // TEST is asynchronous to TCLK, so the state machine sees it through two flops.
    // The state is held clear until then, which also lets TRSTN release at any time.
    always_ff @(posedge TCLK or negedge TRSTN) begin
        if (!TRSTN) begin
            test_sync <= '0;
        end else begin
            test_sync <= {test_sync[0], TEST};
        end
    end

    // test mode phases
    // entry turns the termination on with every enable low and waits before the first row. exit
    // holds the enables low with the termination on until TEST has been low for SETTLE_CYCLES,
    // so a stopped TCLK leaves the amplifier terminated and idle rather than on CODE.
    // reset clears the termination with the enables; the termination's own bias needs about
    // 20 ns to turn it off, far longer than the code drivers take to bring the cells down.
    always_ff @(posedge TCLK or negedge TRSTN) begin
        if (!TRSTN) begin
            phase      <= MISSION;
            term       <= 1'b0;
            way        <= '0;
            step       <= '0;
            count      <= '0;
            done       <= 1'b0;
            row_enable <= '0;
            row_select <= '0;
        end else begin
            case (phase)
                MISSION: begin
                    if (test_sync[1]) begin
                        phase <= ENTRY;
                        term  <= 1'b1;
                        count <= '0;
                    end
                end

                ENTRY: begin
                    if (!test_sync[1]) begin
                        phase <= EXIT;
                        count <= '0;
                    end else if (count == 4'(SETTLE_CYCLES - 1)) begin
                        phase <= ROWS;
                        way   <= '0;
                        step  <= '0;
                        count <= '0;
                        done  <= 1'b0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                ROWS: begin
                    if (!test_sync[1]) begin
                        phase      <= EXIT;
                        count      <= '0;
                        row_enable <= '0;
                        row_select <= '0;
                    end else if (done) begin
                        row_enable <= '0;
                        row_select <= '0;
                    end else begin
                        row_enable <= test_row(way, step);
                        row_select <= 4'b0001 << way;
                        count      <= count + 4'd1;
                        if (count == 4'(HOLD_CYCLES - 1)) begin
                            step <= step + 2'd1;
                            if (step == 2'd3) begin
                                way <= way + 2'd1;
                                if (way == 2'd3) begin
                                    done <= 1'b1;
                                end
                            end
                        end
                    end
                end

                EXIT: begin
                    if (test_sync[1]) begin
                        phase <= ENTRY;
                        count <= '0;
                    end else if (count == 4'(SETTLE_CYCLES - 1)) begin
                        phase <= MISSION;
                        term  <= 1'b0;
                        count <= '0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                default: begin
                    phase <= MISSION;
                    term  <= 1'b0;
                end
            endcase
        end
    end

    // code mux, row outputs held low outside the rows
    always_comb begin
        TERM = term;
        if (!TRSTN) begin
            {ENABLE4, ENABLE3, ENABLE2, ENABLE1} = '0;
            SEL = '0;
        end else if (term) begin
            {ENABLE4, ENABLE3, ENABLE2, ENABLE1} = phase == ROWS ? row_enable : '0;
            SEL = phase == ROWS ? row_select : '0;
        end else begin
            {ENABLE4, ENABLE3, ENABLE2, ENABLE1} = {CODE4, CODE3, CODE2, CODE1};
            SEL = '0;
        end
    end

endmodule

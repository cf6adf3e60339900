`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam real SETTLE = 0.001;
    localparam real CLEAR_DELAY = 10.0;
    localparam int  ENTRY_CYCLES = 5;
    localparam int  EXIT_CYCLES = 4;
    localparam int  HOLD_CYCLES = 16;
    localparam int  SYNC_EDGES = 3;
    localparam int  ROW_COUNT = 16;
    localparam int  PASS_WORDS = 2000;
    localparam int  PASS_SEED = 4021;
    localparam int  TEST_CODE_SEED = 977;
    localparam int  STOPPED_SAMPLES = 100;
    localparam int  REPORT_LIMIT = 8;
    localparam int  TRACE_LENGTH = 512;
    localparam logic [39:0] HELD_CODE = 40'h96_5a3c_e187;
    localparam logic [39:0] FULL_CODE = {40{1'b1}};

    // cases
    localparam int POWER_UP = 0;
    localparam int PASS_THROUGH = 1;
    localparam int SEQUENCE = 2;
    localparam int TEST_RISE_FULL = 3;
    localparam int STOP_AFTER_RISE = 4;
    localparam int ENTRY_FALL = 5;
    localparam int EXIT_RISE = 6;
    localparam int GLITCH_STOPPED = 7;
    localparam int CODE_IN_TEST = 8;
    localparam int MID_ROW = 9;
    localparam int CLOCK_STOP = 10;
    localparam int RESET_ROW = 11;
    localparam int RESET_TEST_HIGH = 12;
    localparam int RESET_STOPPED = 13;
    localparam int CASE_COUNT = 14;

    string case_names [CASE_COUNT] = '{
        "power_up", "pass_through", "sequence", "test_rise_full", "stop_after_rise", "entry_fall",
        "exit_rise", "glitch_stopped", "code_in_test", "mid_row", "clock_stop", "reset_row",
        "reset_test_high", "reset_stopped"};
    int    case_failures [CASE_COUNT];
    int    current_case;
    int    samples;
    logic  checking;

    logic [39:0] code;
    logic        test;
    logic        tclk;
    logic        trstn;
    logic        clock_on;

    logic [39:0] dut_enable;
    logic [3:0]  dut_sel;
    logic        dut_term;
    logic [39:0] model_enable;
    logic [3:0]  model_sel;
    logic        model_term;
    logic        model_blocked;

    logic [39:0] expected_rows [0:ROW_COUNT-1];

    sequencer dut (
        .CODE1  (code[9:0]),
        .CODE2  (code[19:10]),
        .CODE3  (code[29:20]),
        .CODE4  (code[39:30]),
        .TEST   (test),
        .TCLK   (tclk),
        .TRSTN  (trstn),
        .ENABLE1(dut_enable[9:0]),
        .ENABLE2(dut_enable[19:10]),
        .ENABLE3(dut_enable[29:20]),
        .ENABLE4(dut_enable[39:30]),
        .SEL    (dut_sel),
        .TERM   (dut_term)
    );

    sequencer_model #(
        .ENTRY_CYCLES(ENTRY_CYCLES),
        .EXIT_CYCLES (EXIT_CYCLES),
        .HOLD_CYCLES (HOLD_CYCLES),
        .CLEAR_DELAY (CLEAR_DELAY)
    ) model (
        .CODE1       (code[9:0]),
        .CODE2       (code[19:10]),
        .CODE3       (code[29:20]),
        .CODE4       (code[39:30]),
        .TEST        (test),
        .TCLK        (tclk),
        .TRSTN       (trstn),
        .ENABLE1     (model_enable[9:0]),
        .ENABLE2     (model_enable[19:10]),
        .ENABLE3     (model_enable[29:20]),
        .ENABLE4     (model_enable[39:30]),
        .SEL         (model_sel),
        .TERM        (model_term),
        .CODE_BLOCKED(model_blocked)
    );

    // clock
    initial begin
        tclk = 1'b0;
        clock_on = 1'b0;
        forever begin
            #(HALF_PERIOD);
            if (clock_on) tclk = !tclk;
        end
    end

    task automatic fail(input string message);
        case_failures[current_case]++;
        if (case_failures[current_case] <= REPORT_LIMIT) begin
            $display("FAIL %s at %0.3f ns: %s", case_names[current_case], $realtime, message);
        end
    endtask

    // comparison and termination rule
    // an enable may be high with the termination off only in mission mode, with the flag clear
    task automatic compare();
        if (!checking) return;
        samples++;
        if ({dut_enable, dut_sel, dut_term} !== {model_enable, model_sel, model_term}) begin
            fail($sformatf("enable %h sel %b term %b, model enable %h sel %b term %b",
                           dut_enable, dut_sel, dut_term, model_enable, model_sel, model_term));
        end
        if (dut_term !== 1'b1 && dut_enable !== 40'd0 && model_blocked !== 1'b0) begin
            fail($sformatf("termination off with enable %h outside mission mode", dut_enable));
        end
    endtask

    // every input change is compared SETTLE after its time step, when the zero-delay logic has
    // settled. The stimulus moves on a far coarser grid, so no second change falls inside the wait.
    event input_change;
    always @(code or test or tclk or trstn) -> input_change;

    initial begin
        forever begin
            @(input_change);
            #(SETTLE);
            compare();
        end
    end

    task automatic next_edge();
        @(posedge tclk);
        #(SETTLE);
    endtask

    // samples off the 5 ns grid of the stopped clock's checks, so none lands on the clear delay
    task automatic wait_stopped(input int count, input logic term_on);
        repeat (count) begin
            #4.9;
            compare();
            if (term_on && dut_term !== 1'b1) fail("termination off while TCLK is stopped");
        end
    endtask

    task automatic stop_clock();
        #0.2 clock_on = 1'b0;
    endtask

    task automatic start_clock();
        #0.3 clock_on = 1'b1;
    endtask

    // reset, then the exit that follows every reset
    task automatic reset_sequencer();
        int waited;
        @(negedge tclk);
        #0.8 trstn = 1'b0;
        repeat (2) @(posedge tclk);
        @(negedge tclk);
        #0.6 trstn = 1'b1;
        waited = 0;
        while (dut_term !== 1'b0 && waited < EXIT_CYCLES + 4) begin
            next_edge();
            waited++;
        end
        if (dut_term !== 1'b0) fail("termination still on after the exit that follows reset");
        next_edge();
    endtask

    // inputs move well away from the edges and from the samples that follow them
    task automatic set_code(input logic [39:0] value);
        @(negedge tclk);
        #0.3 code = value;
    endtask

    task automatic raise_test();
        @(posedge tclk);
        #1.3 test = 1'b1;
    endtask

    task automatic lower_test();
        @(posedge tclk);
        #1.1 test = 1'b0;
    endtask

    function automatic logic [3:0] way_select(input int row);
        return 4'b0001 << (row / 4);
    endfunction

    task automatic expect_outputs(input logic [39:0] enable, input logic [3:0] sel, input logic term,
                                  input string moment);
        if (dut_enable !== enable || dut_sel !== sel || dut_term !== term) begin
            fail($sformatf("%s: enable %h sel %b term %b, expected enable %h sel %b term %b",
                           moment, dut_enable, dut_sel, dut_term, enable, sel, term));
        end
    endtask

    // waits for the termination after TEST rises, then for the first row, which must be way 1's
    // start row with every enable low and the termination on for at least one edge before it
    task automatic wait_entry(output int entry_edges);
        int edges;
        entry_edges = 0;
        edges = 0;
        while (dut_term !== 1'b1 && edges < 2 * SYNC_EDGES) begin
            next_edge();
            edges++;
        end
        if (dut_term !== 1'b1) begin
            fail("termination not on after TEST rose");
            return;
        end
        while (dut_term === 1'b1 && dut_sel === 4'b0000 && entry_edges < 2 * SYNC_EDGES + 4 * ENTRY_CYCLES) begin
            if (dut_enable !== 40'd0) fail($sformatf("enable %h during entry", dut_enable));
            next_edge();
            entry_edges++;
        end
        if (entry_edges < 1) fail("first row less than one TCLK period after the termination");
        if (dut_sel !== way_select(0) || dut_enable !== expected_rows[0] || dut_term !== 1'b1) begin
            fail($sformatf("entry ends with enable %h sel %b term %b, not the first row",
                           dut_enable, dut_sel, dut_term));
        end
    endtask

    // waits until the given row has been shown for the given number of edges
    task automatic wait_row(input int row, input int edges);
        int waited;
        waited = 0;
        while (!(dut_sel === way_select(row) && dut_enable === expected_rows[row])
               && waited < ROW_COUNT * HOLD_CYCLES + 4 * ENTRY_CYCLES) begin
            next_edge();
            waited++;
        end
        if (!(dut_sel === way_select(row) && dut_enable === expected_rows[row])) begin
            fail($sformatf("row %0d never shown", row));
            return;
        end
        repeat (edges) next_edge();
    endtask

    // exit after TEST has fallen: enables cleared within the synchroniser's latency, then held at
    // zero with the termination on for EXIT_CYCLES edges, then CODE passes
    task automatic check_exit(input logic rows_shown);
        int zero_edge;
        int off_edge;
        zero_edge = -1;
        off_edge = -1;
        for (int edge_count = 1; edge_count <= SYNC_EDGES + EXIT_CYCLES + 8; edge_count++) begin
            next_edge();
            if (off_edge < 0 && dut_term !== 1'b1) off_edge = edge_count;
            if (off_edge < 0 && zero_edge < 0 && dut_enable === 40'd0 && dut_sel === 4'b0000) begin
                zero_edge = edge_count;
            end
            if (off_edge < 0 && zero_edge >= 0 && (dut_enable !== 40'd0 || dut_sel !== 4'b0000)) begin
                fail($sformatf("enable %h sel %b during the exit", dut_enable, dut_sel));
            end
            if (off_edge >= 0 && off_edge < edge_count) begin
                if (dut_enable !== code || dut_sel !== 4'b0000 || dut_term !== 1'b0) begin
                    fail($sformatf("after exit enable %h sel %b term %b with code %h",
                                   dut_enable, dut_sel, dut_term, code));
                end
            end
        end
        if (zero_edge < 0 || zero_edge > SYNC_EDGES) begin
            fail($sformatf("enables not cleared by edge %0d after TEST fell (edge %0d)", SYNC_EDGES, zero_edge));
        end
        if (off_edge < 0) begin
            fail("termination still on after the exit count");
        end else if (zero_edge >= 0) begin
            if (rows_shown && off_edge - zero_edge != EXIT_CYCLES) begin
                fail($sformatf("enables held at zero %0d cycles before the termination turned off, not %0d",
                               off_edge - zero_edge, EXIT_CYCLES));
            end
            if (!rows_shown && off_edge < SYNC_EDGES + EXIT_CYCLES) begin
                fail($sformatf("termination off %0d edges after TEST fell", off_edge));
            end
        end
    endtask

    // TCLK stopped from power-up with TEST high and CODE at full, then reset released with TEST low
    task automatic run_power_up();
        current_case = POWER_UP;
        #0.2 code = FULL_CODE;
        #0.1 test = 1'b1;
        #0.2 trstn = 1'b0;
        #(CLEAR_DELAY + 0.4);
        checking = 1'b1;
        expect_outputs(40'd0, 4'b0000, 1'b1, "power-up with TCLK stopped");
        wait_stopped(STOPPED_SAMPLES, 1'b1);
        test = 1'b0;
        wait_stopped(4, 1'b1);
        start_clock();
        repeat (3) next_edge();
        expect_outputs(40'd0, 4'b0000, 1'b1, "in reset with TCLK running");
        @(negedge tclk);
        #0.6 trstn = 1'b1;
        repeat (EXIT_CYCLES - 1) begin
            next_edge();
            expect_outputs(40'd0, 4'b0000, 1'b1, "exit after reset");
        end
        next_edge();
        expect_outputs(FULL_CODE, 4'b0000, 1'b0, "mission after the exit");
        set_code('0);
    endtask

    // pass-through over seeded random words with TEST low
    task automatic run_pass_through();
        int seed;
        int delay;
        current_case = PASS_THROUGH;
        seed = PASS_SEED;
        reset_sequencer();
        for (int word = 0; word < PASS_WORDS; word++) begin
            delay = 1 + ($unsigned($random(seed)) % 70);
            #(0.1 * delay);
            code = {$random(seed), $random(seed)};
            #(SETTLE);
            if (dut_enable !== code || dut_sel !== 4'b0000 || dut_term !== 1'b0) begin
                fail($sformatf("enable %h sel %b term %b with code %h", dut_enable, dut_sel, dut_term, code));
            end
        end
    endtask

    // whole sequence: entry, sixteen rows, idle with the termination on, exit
    task automatic run_sequence();
        logic [39:0] trace_enable [TRACE_LENGTH];
        logic [3:0]  trace_sel [TRACE_LENGTH];
        logic        trace_term [TRACE_LENGTH];
        int entry_edges;
        int index;
        int length;
        current_case = SEQUENCE;
        reset_sequencer();
        set_code(HELD_CODE);
        repeat (3) next_edge();

        raise_test();
        wait_entry(entry_edges);
        for (int sample = 0; sample < TRACE_LENGTH; sample++) begin
            trace_enable[sample] = dut_enable;
            trace_sel[sample] = dut_sel;
            trace_term[sample] = dut_term;
            next_edge();
        end

        // rows in order, each held for HOLD_CYCLES edges
        index = 0;
        for (int row = 0; row < ROW_COUNT; row++) begin
            if (trace_term[index] !== 1'b1 || trace_sel[index] !== way_select(row)
                || trace_enable[index] !== expected_rows[row]) begin
                fail($sformatf("row %0d shows enable %h sel %b term %b, expected enable %h sel %b",
                               row, trace_enable[index], trace_sel[index], trace_term[index],
                               expected_rows[row], way_select(row)));
            end
            if (!$onehot(trace_sel[index])) fail($sformatf("row %0d select %b not one-hot", row, trace_sel[index]));
            length = 0;
            while (index < TRACE_LENGTH - 1 && trace_enable[index] === trace_enable[index - length]
                   && trace_sel[index] === trace_sel[index - length] && trace_term[index] === 1'b1) begin
                index++;
                length++;
            end
            if (length != HOLD_CYCLES) fail($sformatf("row %0d held %0d cycles", row, length));
        end

        // idle after the last row
        length = 0;
        while (index < TRACE_LENGTH) begin
            if (trace_term[index] !== 1'b1 || trace_enable[index] !== 40'd0 || trace_sel[index] !== 4'b0000) begin
                fail($sformatf("after the last row enable %h sel %b term %b",
                               trace_enable[index], trace_sel[index], trace_term[index]));
            end
            index++;
            length++;
        end
        if (length < HOLD_CYCLES) fail($sformatf("only %0d idle cycles after the last row", length));

        lower_test();
        check_exit(1'b0);
    endtask

    // TEST rises with CODE at full: every enable falls at once, before any TCLK edge
    task automatic run_test_rise_full();
        int entry_edges;
        current_case = TEST_RISE_FULL;
        reset_sequencer();
        set_code(FULL_CODE);
        next_edge();
        expect_outputs(FULL_CODE, 4'b0000, 1'b0, "mission at full code");
        raise_test();
        #(SETTLE);
        expect_outputs(40'd0, 4'b0000, 1'b0, "TEST risen, before the next edge");
        wait_entry(entry_edges);
        wait_row(3, HOLD_CYCLES / 2);
        lower_test();
        check_exit(1'b1);
        set_code('0);
    endtask

    // TCLK stops right after TEST rises with CODE at full, then runs again
    task automatic run_stop_after_rise();
        int entry_edges;
        current_case = STOP_AFTER_RISE;
        reset_sequencer();
        set_code(FULL_CODE);
        @(posedge tclk);
        #1.0 test = 1'b1;
        stop_clock();
        #(SETTLE);
        expect_outputs(40'd0, 4'b0000, 1'b0, "TCLK stopped after TEST rose");
        wait_stopped(STOPPED_SAMPLES, 1'b0);
        if (dut_enable !== 40'd0) fail($sformatf("enable %h with TCLK stopped after TEST rose", dut_enable));
        start_clock();
        wait_entry(entry_edges);
        wait_row(1, 2);
        lower_test();
        check_exit(1'b1);
        set_code('0);
    endtask

    // TEST falls during the entry, before the first row: no row, and the whole exit with the
    // termination on
    task automatic run_entry_fall();
        int waited;
        current_case = ENTRY_FALL;
        reset_sequencer();
        set_code(FULL_CODE);
        raise_test();
        waited = 0;
        while (dut_term !== 1'b1 && waited < 2 * SYNC_EDGES) begin
            next_edge();
            waited++;
        end
        next_edge();
        if (dut_sel !== 4'b0000 || dut_term !== 1'b1 || dut_enable !== 40'd0) begin
            fail($sformatf("not in the entry: enable %h sel %b term %b", dut_enable, dut_sel, dut_term));
        end
        lower_test();
        check_exit(1'b0);
        set_code('0);
    endtask

    // TEST rises again during the exit: a new entry, and the rows from way 1's start row
    task automatic run_exit_rise();
        int entry_edges;
        int waited;
        current_case = EXIT_RISE;
        reset_sequencer();
        set_code(FULL_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(5, 3);
        lower_test();
        waited = 0;
        while (dut_sel !== 4'b0000 && waited < 2 * SYNC_EDGES) begin
            next_edge();
            waited++;
        end
        expect_outputs(40'd0, 4'b0000, 1'b1, "exit started");
        #1.3 test = 1'b1;
        entry_edges = 0;
        while (dut_sel === 4'b0000 && entry_edges < 2 * SYNC_EDGES + 4 * ENTRY_CYCLES) begin
            next_edge();
            entry_edges++;
            if (dut_term !== 1'b1) fail("termination off between the exit and the new entry");
        end
        if (entry_edges < SYNC_EDGES + ENTRY_CYCLES - 1) begin
            fail($sformatf("row %h shown %0d edges after TEST rose in the exit", dut_enable, entry_edges));
        end
        expect_outputs(expected_rows[0], way_select(0), 1'b1, "first row after the new entry");
        wait_row(2, 1);
        lower_test();
        check_exit(1'b1);
        set_code('0);
    endtask

    // a TEST pulse with TCLK stopped in mission mode: enables low until TCLK runs the exit
    task automatic run_glitch_stopped();
        int edges;
        current_case = GLITCH_STOPPED;
        reset_sequencer();
        set_code(HELD_CODE);
        @(posedge tclk);
        #1.0 stop_clock();
        #3.0 test = 1'b1;
        #2.0 test = 1'b0;
        #(SETTLE);
        expect_outputs(40'd0, 4'b0000, 1'b0, "after a TEST pulse with TCLK stopped");
        wait_stopped(STOPPED_SAMPLES, 1'b0);
        if (dut_enable !== 40'd0) fail($sformatf("enable %h with TCLK stopped after a TEST pulse", dut_enable));
        start_clock();
        edges = 0;
        while (dut_enable !== code && edges < EXIT_CYCLES + 4) begin
            next_edge();
            edges++;
            if (edges == 1 && dut_term !== 1'b1) fail("termination not on at the first edge after the pulse");
        end
        if (dut_enable !== code || dut_term !== 1'b0) begin
            fail($sformatf("CODE not passing after the exit: enable %h term %b", dut_enable, dut_term));
        end
        if (edges != EXIT_CYCLES + 1) begin
            fail($sformatf("CODE passes %0d edges after TCLK restarted, not %0d", edges, EXIT_CYCLES + 1));
        end
        set_code('0);
    endtask

    // CODE changes at random through entry, rows and exit, and never reaches an enable
    task automatic run_code_in_test();
        int seed;
        int delay;
        current_case = CODE_IN_TEST;
        seed = TEST_CODE_SEED;
        reset_sequencer();
        raise_test();
        for (int word = 0; word < 300; word++) begin
            delay = 1 + ($unsigned($random(seed)) % 30);
            #(0.1 * delay + 0.05);
            code = {$random(seed), $random(seed)};
        end
        @(posedge tclk);
        #1.1 test = 1'b0;
        for (int word = 0; word < 40; word++) begin
            delay = 1 + ($unsigned($random(seed)) % 30);
            #(0.1 * delay + 0.05);
            code = {$random(seed), $random(seed)};
        end
        set_code('0);
        repeat (2) next_edge();
        expect_outputs(40'd0, 4'b0000, 1'b0, "mission after the exit");
    endtask

    // TEST falls in the middle of way 2's unary row
    task automatic run_mid_row();
        int entry_edges;
        current_case = MID_ROW;
        reset_sequencer();
        set_code(HELD_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(6, HOLD_CYCLES / 2 - 1);
        lower_test();
        check_exit(1'b1);
        set_code('0);
    endtask

    // TEST falls in way 2's full row and TCLK stops before the next edge
    task automatic run_clock_stop();
        int entry_edges;
        current_case = CLOCK_STOP;
        reset_sequencer();
        set_code(HELD_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(7, HOLD_CYCLES / 2);
        @(posedge tclk);
        #1.0 test = 1'b0;
        stop_clock();
        wait_stopped(STOPPED_SAMPLES, 1'b1);
        expect_outputs(expected_rows[7], way_select(7), 1'b1, "TCLK stopped in a row");
        start_clock();
        check_exit(1'b1);
        set_code('0);
    endtask

    // TRSTN during way 3's full row with TCLK running: the row holds until the next edge, the
    // termination stays on through the reset, and the exit follows its release
    task automatic run_reset_row();
        int entry_edges;
        current_case = RESET_ROW;
        reset_sequencer();
        set_code(FULL_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(11, HOLD_CYCLES / 2);
        #0.7 trstn = 1'b0;
        #(SETTLE);
        expect_outputs(expected_rows[11], way_select(11), 1'b1, "TRSTN asserted, before the next edge");
        next_edge();
        expect_outputs(40'd0, 4'b0000, 1'b1, "first edge in reset");
        @(negedge tclk);
        #0.3 test = 1'b0;
        repeat (4) begin
            next_edge();
            expect_outputs(40'd0, 4'b0000, 1'b1, "in reset");
        end
        @(negedge tclk);
        #0.4 trstn = 1'b1;
        repeat (EXIT_CYCLES - 1) begin
            next_edge();
            expect_outputs(40'd0, 4'b0000, 1'b1, "exit after reset");
        end
        next_edge();
        expect_outputs(FULL_CODE, 4'b0000, 1'b0, "mission after the exit");
        set_code('0);
    endtask

    // TRSTN in a row, released with TEST still high: a new entry and the rows from way 1
    task automatic run_reset_test_high();
        int waited;
        int entry_edges;
        current_case = RESET_TEST_HIGH;
        reset_sequencer();
        set_code(HELD_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(9, 4);
        @(negedge tclk);
        #0.7 trstn = 1'b0;
        repeat (4) begin
            next_edge();
            expect_outputs(40'd0, 4'b0000, 1'b1, "in reset");
        end
        @(negedge tclk);
        #0.4 trstn = 1'b1;
        waited = 0;
        while (dut_sel === 4'b0000 && waited < 2 * SYNC_EDGES + 4 * ENTRY_CYCLES) begin
            next_edge();
            waited++;
            if (dut_term !== 1'b1) fail("termination off between reset and the new entry");
        end
        if (waited < SYNC_EDGES + ENTRY_CYCLES - 1) fail($sformatf("first row %0d edges after release", waited));
        expect_outputs(expected_rows[0], way_select(0), 1'b1, "first row after reset");
        wait_row(1, 5);
        lower_test();
        check_exit(1'b1);
        set_code('0);
    endtask

    // TRSTN in way 4's full row with TCLK stopped: the row holds until the clear delay
    task automatic run_reset_stopped();
        int entry_edges;
        current_case = RESET_STOPPED;
        reset_sequencer();
        set_code(HELD_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(15, 4);
        @(posedge tclk);
        #1.0 stop_clock();
        #1.0 trstn = 1'b0;
        #(CLEAR_DELAY - 0.5);
        expect_outputs(expected_rows[15], way_select(15), 1'b1, "before the clear delay");
        #1.0;
        expect_outputs(40'd0, 4'b0000, 1'b1, "after the clear delay");
        wait_stopped(20, 1'b1);
        test = 1'b0;
        start_clock();
        repeat (3) next_edge();
        expect_outputs(40'd0, 4'b0000, 1'b1, "in reset with TCLK running");
        @(negedge tclk);
        #0.4 trstn = 1'b1;
        repeat (EXIT_CYCLES - 1) begin
            next_edge();
            expect_outputs(40'd0, 4'b0000, 1'b1, "exit after reset");
        end
        next_edge();
        expect_outputs(HELD_CODE, 4'b0000, 1'b0, "mission after the exit");
        set_code('0);
    endtask

    initial begin
        string row_file;
        string vcd_file;
        int total;

        if (!$value$plusargs("rows=%s", row_file)) $fatal(1, "sequencer_tb: no +rows=FILE given");
        $readmemh(row_file, expected_rows);
        for (int row = 0; row < ROW_COUNT; row++) begin
            if ($isunknown(expected_rows[row])) $fatal(1, "sequencer_tb: row %0d missing from %s", row, row_file);
        end
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, sequencer_tb);
        end

        // power-up: every flop and input unknown, TCLK stopped
        current_case = POWER_UP;
        samples = 0;
        checking = 1'b0;
        code = 'x;
        test = 1'bx;
        trstn = 1'bx;

        run_power_up();
        run_pass_through();
        run_sequence();
        run_test_rise_full();
        run_stop_after_rise();
        run_entry_fall();
        run_exit_rise();
        run_glitch_stopped();
        run_code_in_test();
        run_mid_row();
        run_clock_stop();
        run_reset_row();
        run_reset_test_high();
        run_reset_stopped();
        #20;

        total = 0;
        for (int index = 0; index < CASE_COUNT; index++) begin
            $display("%s_failures = %0d", case_names[index], case_failures[index]);
            total += case_failures[index];
        end
        $display("compared_samples = %0d", samples);
        $display("failures = %0d", total);
        $finish;
    end

endmodule

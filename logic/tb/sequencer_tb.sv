`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam real SETTLE = 0.001;
    localparam int  ENTRY_CYCLES = 5;
    localparam int  EXIT_CYCLES = 4;
    localparam int  HOLD_CYCLES = 16;
    localparam int  SYNC_EDGES = 3;
    localparam int  ROW_COUNT = 16;
    localparam int  PASS_WORDS = 2000;
    localparam int  PASS_SEED = 4021;
    localparam int  REPORT_LIMIT = 8;
    localparam int  TRACE_LENGTH = 512;
    localparam logic [39:0] HELD_CODE = 40'h96_5a3c_e187;

    // cases
    localparam int PASS_THROUGH = 0;
    localparam int SEQUENCE = 1;
    localparam int MID_ROW = 2;
    localparam int CLOCK_STOP = 3;
    localparam int RESET_ROW = 4;
    localparam int CASE_COUNT = 5;

    string case_names [CASE_COUNT] = '{"pass_through", "sequence", "mid_row", "clock_stop", "reset_row"};
    int    case_failures [CASE_COUNT];
    int    current_case;
    int    samples;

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
        .HOLD_CYCLES (HOLD_CYCLES)
    ) model (
        .CODE1  (code[9:0]),
        .CODE2  (code[19:10]),
        .CODE3  (code[29:20]),
        .CODE4  (code[39:30]),
        .TEST   (test),
        .TCLK   (tclk),
        .TRSTN  (trstn),
        .ENABLE1(model_enable[9:0]),
        .ENABLE2(model_enable[19:10]),
        .ENABLE3(model_enable[29:20]),
        .ENABLE4(model_enable[39:30]),
        .SEL    (model_sel),
        .TERM   (model_term)
    );

    // clock
    initial begin
        tclk = 1'b0;
        clock_on = 1'b1;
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
    task automatic compare();
        samples++;
        if ({dut_enable, dut_sel, dut_term} !== {model_enable, model_sel, model_term}) begin
            fail($sformatf("enable %h sel %b term %b, model enable %h sel %b term %b",
                           dut_enable, dut_sel, dut_term, model_enable, model_sel, model_term));
        end
        if (dut_term !== 1'b1 && (dut_enable & ~code) !== 40'd0) begin
            fail($sformatf("termination off with enable %h beyond code %h", dut_enable, code));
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

    task automatic reset_sequencer();
        @(negedge tclk);
        #0.8 trstn = 1'b0;
        repeat (2) @(posedge tclk);
        @(negedge tclk);
        #0.6 trstn = 1'b1;
        repeat (2) next_edge();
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

    // waits for the termination after TEST rises, then for the first row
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
        while (dut_term === 1'b1 && dut_sel === 4'b0000 && entry_edges < 4 * ENTRY_CYCLES) begin
            if (dut_enable !== 40'd0) fail($sformatf("enable %h during entry", dut_enable));
            next_edge();
            entry_edges++;
        end
        if (entry_edges < 1) fail("first row less than one TCLK period after the termination");
        if (dut_sel === 4'b0000) fail("no row after entry");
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
            if (!rows_shown && off_edge - zero_edge < EXIT_CYCLES) begin
                fail($sformatf("termination off %0d cycles after TEST fell", off_edge));
            end
        end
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
        #0.2 clock_on = 1'b0;
        repeat (100) begin
            #5.0;
            compare();
            if (dut_term !== 1'b1) fail("termination off while TCLK is stopped");
        end
        clock_on = 1'b1;
        check_exit(1'b1);
    endtask

    // TRSTN during way 3's full row, released with TEST still high
    task automatic run_reset_row();
        int entry_edges;
        int waited;
        current_case = RESET_ROW;
        reset_sequencer();
        set_code(HELD_CODE);
        raise_test();
        wait_entry(entry_edges);
        wait_row(11, HOLD_CYCLES / 2);
        #0.7 trstn = 1'b0;
        #(SETTLE);
        if (dut_enable !== 40'd0 || dut_sel !== 4'b0000 || dut_term !== 1'b0) begin
            fail($sformatf("in reset enable %h sel %b term %b", dut_enable, dut_sel, dut_term));
        end
        repeat (4) begin
            next_edge();
            if (dut_enable !== 40'd0 || dut_sel !== 4'b0000 || dut_term !== 1'b0) begin
                fail($sformatf("in reset enable %h sel %b term %b", dut_enable, dut_sel, dut_term));
            end
        end
        @(negedge tclk);
        #0.4 trstn = 1'b1;

        // the sequence restarts from way 1
        waited = 0;
        while (dut_sel === 4'b0000 && waited < 2 * SYNC_EDGES + 4 * ENTRY_CYCLES) begin
            next_edge();
            waited++;
        end
        if (dut_term !== 1'b1 || dut_sel !== way_select(0) || dut_enable !== expected_rows[0]) begin
            fail($sformatf("first row after reset shows enable %h sel %b term %b", dut_enable, dut_sel, dut_term));
        end
        wait_row(1, 5);
        lower_test();
        check_exit(1'b1);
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

        current_case = PASS_THROUGH;
        // the power-up state is the reset test's subject, so this bench starts in reset
        samples = 0;
        code = '0;
        test = 1'b0;
        trstn = 1'b0;

        run_pass_through();
        run_sequence();
        run_mid_row();
        run_clock_stop();
        run_reset_row();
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

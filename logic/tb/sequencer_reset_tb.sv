`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam real SETTLE = 0.001;
    localparam real CLEAR_DELAY = 10.0;
    localparam logic [39:0] RELEASE_CODE = 40'h3c_a51f_02d7;

    logic [39:0] code;
    logic        test;
    logic        tclk;
    logic        trstn;
    logic        clock_on;
    logic        stopped;

    logic [39:0] enable;
    logic [3:0]  sel;
    logic        term;

    int unknown_outputs;
    int checked;

    sequencer dut (
        .CODE1  (code[9:0]),
        .CODE2  (code[19:10]),
        .CODE3  (code[29:20]),
        .CODE4  (code[39:30]),
        .TEST   (test),
        .TCLK   (tclk),
        .TRSTN  (trstn),
        .ENABLE1(enable[9:0]),
        .ENABLE2(enable[19:10]),
        .ENABLE3(enable[29:20]),
        .ENABLE4(enable[39:30]),
        .SEL    (sel),
        .TERM   (term)
    );

    // TCLK runs only once clock_on is set, so no edge can clear a flop before the reset does
    initial begin
        tclk = 1'b0;
        wait (clock_on === 1'b1);
        forever #(HALF_PERIOD) tclk = !tclk;
    end

    function automatic int count_unknown();
        logic [44:0] outputs;
        int count;
        outputs = {enable, sel, term};
        count = 0;
        for (int bit_index = 0; bit_index < 45; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        end
        return count;
    endfunction

    task automatic check(input string moment);
        int count;
        count = count_unknown();
        checked++;
        unknown_outputs += count;
        if (count != 0) begin
            $display("FAIL at %0.3f ns (%s): %0d unknown, enable %b sel %b term %b",
                     $realtime, moment, count, enable, sel, term);
        end
    endtask

    initial begin
        string vcd_file;
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, sequencer_reset_tb);
        end
        stopped = $test$plusargs("stopped");
        unknown_outputs = 0;
        checked = 0;
        clock_on = 1'b0;

        // power-up with every flop and input unknown, TRSTN still high and TCLK low
        code = 'x;
        test = 1'bx;
        trstn = 1'b1;
        #3.3;
        $display("unknown_before_reset = %0d", count_unknown());

        // reset, acting at the first TCLK edge, or after the clear delay with TCLK stopped
        trstn = 1'b0;
        if (stopped) begin
            #(CLEAR_DELAY + 0.2);
            check("reset with TCLK stopped");
            repeat (4) begin
                #4.9;
                check("in reset with TCLK stopped");
            end
            clock_on = 1'b1;
        end else begin
            clock_on = 1'b1;
            @(posedge tclk);
            #(SETTLE);
            check("first edge in reset");
        end
        repeat (3) begin
            @(posedge tclk);
            #(SETTLE);
            check("in reset");
        end
        test = 1'b0;
        code = RELEASE_CODE;
        #(SETTLE);
        check("in reset, inputs known");

        // release and the exit that follows it
        @(negedge tclk);
        #0.6 trstn = 1'b1;
        #(SETTLE);
        check("released");
        repeat (8) begin
            @(posedge tclk);
            #(SETTLE);
            check("after release");
        end
        $display("reset_checks = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

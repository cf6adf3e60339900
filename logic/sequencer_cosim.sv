`timescale 1ns/1ps

// Icarus's d_cosim shim carries each port in one 32-bit word, so no port may be wider than 32 bits.
// d_cosim takes the ports in this order with each vector's top bit first, so the instance in
// benches/lib/sequencer.inc lists trstn first and code1_0 last, then term first and enable1_0 last.

module sequencer_cosim (
    input  logic [2:0]  control,       // {TRSTN, TCLK, TEST}
    input  logic [19:0] code_upper,    // {CODE4, CODE3}
    input  logic [19:0] code_lower,    // {CODE2, CODE1}
    output logic [4:0]  select,        // {TERM, SEL}
    output logic [19:0] enable_upper,  // {ENABLE4, ENABLE3}
    output logic [19:0] enable_lower   // {ENABLE2, ENABLE1}
);

    sequencer core (
        .CODE1  (code_lower[9:0]),
        .CODE2  (code_lower[19:10]),
        .CODE3  (code_upper[9:0]),
        .CODE4  (code_upper[19:10]),
        .TEST   (control[0]),
        .TCLK   (control[1]),
        .TRSTN  (control[2]),
        .ENABLE1(enable_lower[9:0]),
        .ENABLE2(enable_lower[19:10]),
        .ENABLE3(enable_upper[9:0]),
        .ENABLE4(enable_upper[19:10]),
        .SEL    (select[3:0]),
        .TERM   (select[4])
    );

endmodule

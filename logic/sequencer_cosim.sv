`timescale 1ns/1ps

// d_cosim lists the bits of each vector from the top bit down, so the instance in
// benches/lib/sequencer.inc names trstn first and code1_0 last, and sel4 first and en1_0 last
//   inputs   {TRSTN, TCLK, TEST, CODE4, CODE3, CODE2, CODE1}
//   outputs  {SEL, ENABLE4, ENABLE3, ENABLE2, ENABLE1}

module sequencer_cosim (
    input  logic [42:0] inputs,
    output logic [43:0] outputs
);

    sequencer core (
        .CODE1  (inputs[9:0]),
        .CODE2  (inputs[19:10]),
        .CODE3  (inputs[29:20]),
        .CODE4  (inputs[39:30]),
        .TEST   (inputs[40]),
        .TCLK   (inputs[41]),
        .TRSTN  (inputs[42]),
        .ENABLE1(outputs[9:0]),
        .ENABLE2(outputs[19:10]),
        .ENABLE3(outputs[29:20]),
        .ENABLE4(outputs[39:30]),
        .SEL    (outputs[43:40])
    );

endmodule

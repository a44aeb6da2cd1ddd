`timescale 1ns / 1ps

// Sequencer with one input vector and one output vector, for d_cosim under Icarus.
//
// d_cosim maps the nodes of its input and output lists onto the vectors from the
// left (most significant end first). Both vectors are declared ascending, so list
// position k is vector bit k.
//
// | Bit | inputs   | outputs   |
// |-----|----------|-----------|
// | 0   | clk      | rs        |
// | 1   | rst_n    | rst_n_pix |
// | 2   | start    | shr       |
// | 3   | range    | shs       |
// | 4   | reads[0] | colr      |
// | 5   | reads[1] | cols      |
// | 6   |          | pre       |
// | 7   |          | lg        |
/* verilator lint_off ASCRANGE */
module sequencer_cosim (
    input  wire [0:5] inputs,
    output wire [0:7] outputs
);

    sequencer core (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .start    (inputs[2]),
        .range    (inputs[3]),
        .reads    ({inputs[5], inputs[4]}),
        .rs       (outputs[0]),
        .rst_n_pix(outputs[1]),
        .shr      (outputs[2]),
        .shs      (outputs[3]),
        .colr     (outputs[4]),
        .cols     (outputs[5]),
        .pre      (outputs[6]),
        .lg       (outputs[7])
    );

endmodule
/* verilator lint_on ASCRANGE */

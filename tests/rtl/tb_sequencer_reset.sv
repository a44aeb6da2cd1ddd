`timescale 1ns / 1ps

// Unknown outputs of the sequencer during and after reset, in Icarus
module tb_sequencer_reset;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  RESET_TICKS   = 4;
    localparam int  CHECKED_TICKS = 700;
    localparam int  SHOWN         = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    // One copy sees known inputs throughout. The other has start, range and reads left
    // unknown until reset is released.
    logic known_start = 1'b1, known_range = 1'b1;
    logic unknown_start = 1'bx, unknown_range = 1'bx;
    logic [1:0] known_reads = 2'b00, unknown_reads = 2'bxx;
    wire [7:0] known_outputs, unknown_outputs;

    sequencer known (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (known_start),
        .range    (known_range),
        .reads    (known_reads),
        .rs       (known_outputs[0]),
        .rst_n_pix(known_outputs[1]),
        .shr      (known_outputs[2]),
        .shs      (known_outputs[3]),
        .colr     (known_outputs[4]),
        .cols     (known_outputs[5]),
        .pre      (known_outputs[6]),
        .lg       (known_outputs[7])
    );

    sequencer unknown (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (unknown_start),
        .range    (unknown_range),
        .reads    (unknown_reads),
        .rs       (unknown_outputs[0]),
        .rst_n_pix(unknown_outputs[1]),
        .shr      (unknown_outputs[2]),
        .shs      (unknown_outputs[3]),
        .colr     (unknown_outputs[4]),
        .cols     (unknown_outputs[5]),
        .pre      (unknown_outputs[6]),
        .lg       (unknown_outputs[7])
    );

    always #(HALF_PERIOD) clk = !clk;

    function automatic string output_name(int index);
        case (index)
            0:       return "rs";
            1:       return "rst_n_pix";
            2:       return "shr";
            3:       return "shs";
            4:       return "colr";
            5:       return "cols";
            6:       return "pre";
            default: return "lg";
        endcase
    endfunction

    int unknowns = 0;
    int samples = 0;

    task automatic check(string when);
        samples++;
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(known_outputs[i]) || $isunknown(unknown_outputs[i])) begin
                unknowns++;
                if (unknowns <= SHOWN)
                    $display("UNKNOWN %s, t %0t: %s is %b with known inputs, %b with unknown inputs",
                             when, $time, output_name(i), known_outputs[i], unknown_outputs[i]);
            end
        end
    endtask

    // A quarter period after each clock edge
    task automatic check_ticks(string when, int count);
        repeat (count) begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            check(when);
            @(negedge clk);
            #(HALF_PERIOD / 2);
            check(when);
        end
    endtask

    initial begin
        // Two ticks out of reset first, so every flop holds x when reset arrives
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 2);
        if (!$isunknown(known_outputs) || !$isunknown(unknown_outputs))
            $fatal(1, "outputs %b and %b are known before reset", known_outputs, unknown_outputs);
        rst_n = 1'b0;
        #1;
        check("at reset");

        fork
            check_ticks("in reset", RESET_TICKS);
            repeat (RESET_TICKS) @(negedge clk) begin
                known_range = !known_range;
                known_reads = known_reads + 1'b1;
            end
        join

        // Release on a falling edge, when the unknown copy's inputs become known
        @(negedge clk);
        rst_n = 1'b1;
        unknown_start = 1'b1;
        unknown_range = 1'b0;
        unknown_reads = 2'b11;
        #1;
        check("at release");

        fork
            check_ticks("after release", CHECKED_TICKS);
            repeat (CHECKED_TICKS) @(negedge clk) begin
                known_range = !known_range;
                unknown_range = !unknown_range;
                known_reads = known_reads + 1'b1;
                unknown_reads = unknown_reads - 1'b1;
            end
        join

        if (samples != 2 + 2 * (RESET_TICKS + CHECKED_TICKS))
            $fatal(1, "checked %0d samples", samples);
        $display("checked %0d samples of both copies", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Sequencer outputs at the end of every tick over a few rows, read by benches/sequence.py
module trace_sequencer;

    parameter int ROWS = 3;
    parameter bit LOW_GAIN = 1'b0;
    parameter int READS = 0;
    // -1 leaves the sequencer's own INTEGRATE_TICKS
    parameter int INTEGRATE_TICKS = -1;

    // Rows of up to 339 ticks (N = 8) at 31 integration ticks, with idle ticks before and after
    localparam real HALF_PERIOD = 250.0;
    localparam int  TICKS = 40 + ROWS * (320 + (INTEGRATE_TICKS < 0 ? 40 : INTEGRATE_TICKS));

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic range = 1'b0;
    logic [1:0] reads = 2'b00;
    wire  rs, rst_n_pix, shr, shs, colr, cols, pre, lg;

    if (INTEGRATE_TICKS < 0) begin : default_integration
        sequencer dut (.clk, .rst_n, .start, .range, .reads, .rs, .rst_n_pix, .shr, .shs, .colr, .cols, .pre, .lg);
    end else begin : set_integration
        sequencer #(.INTEGRATE_TICKS(INTEGRATE_TICKS)) dut (
            .clk, .rst_n, .start, .range, .reads, .rs, .rst_n_pix, .shr, .shs, .colr, .cols, .pre, .lg);
    end

    always #(HALF_PERIOD) clk = !clk;

    // Inputs change on falling edges. start stays high until the last row has begun,
    // and every output is printed 1 ns before the rising edge that ends its tick.
    int rows_begun = 0;

    initial begin
        $display("tick_ns %0d", int'(2 * HALF_PERIOD));
        $display("outputs rs rst_n_pix shr shs colr cols pre lg");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        range = LOW_GAIN;
        reads = 2'(READS);

        // two idle ticks first
        for (int tick = 0; tick < TICKS; tick++) begin
            @(posedge clk);
            #(2 * HALF_PERIOD - 1);
            $display("tick %0d %b%b%b%b%b%b%b%b", tick, rs, rst_n_pix, shr, shs, colr, cols, pre, lg);
            if (tick == 1)
                start <= #(HALF_PERIOD + 1) 1'b1;
        end
        $display("end");
        $finish;
    end

    always @(posedge rs) begin
        rows_begun++;
        if (rows_begun == ROWS)
            @(negedge clk) start = 1'b0;
    end

endmodule

`timescale 1ns / 1ps

// Bit order and row timing of the cosimulation wrapper
module tb_sequencer_cosim;

    localparam real HALF_PERIOD = 250.0;
    localparam int  ROW_TICKS   = 87;

    // Wrapper bits, spelled out here rather than taken from the RTL
    localparam int CLK = 0, RST_N = 1, START = 2, RANGE = 3, READS_0 = 4, READS_1 = 5;
    localparam int RS = 0, RST_N_PIX = 1, SHR = 2, SHS = 3, COLR = 4, COLS = 5, PRE = 6, LG = 7;

    logic [0:5] inputs;
    wire  [0:7] outputs;
    int         errors = 0;

    sequencer_cosim dut (
        .inputs (inputs),
        .outputs(outputs)
    );

    always #(HALF_PERIOD) inputs[CLK] = !inputs[CLK];

    // Expected level of each output during tick k of a row
    function automatic logic [0:7] expected(int k, logic range);
        logic [0:7] bits = '0;
        bits[RS]        = k >= 1 && k <= 68;
        bits[RST_N_PIX] = !(k >= 1 && k <= 7);
        bits[SHR]       = k >= 3 && k <= 19;
        bits[SHS]       = k >= 51 && k <= 67;
        bits[PRE]       = k == 2 || k == 68 || k == 78;
        bits[COLR]      = k == 2 || (k >= 70 && k <= 77);
        bits[COLS]      = k == 2 || (k >= 80 && k <= 87);
        bits[LG]        = range;
        return bits;
    endfunction

    localparam logic [0:7] IDLE = 8'b0100_0000;

    task automatic check(string what, logic [0:7] want);
        if (outputs !== want) begin
            errors++;
            if (errors <= 20)
                $display("FAIL: %s: outputs %b, expected %b at %0t", what, outputs, want, $time);
        end
    endtask

    // Inputs change on a falling clock edge and outputs are read 1 ns before the next
    // rising edge, so each read belongs to the tick that edge ends.
    task automatic wait_tick_end();
        @(posedge inputs[CLK]);
        #(HALF_PERIOD * 2 - 1);
    endtask

    // Called 1 ns before a rising edge, so the change lands on the next falling edge
    task automatic set_input_later(int bit_index, logic value);
        inputs[bit_index] <= #(HALF_PERIOD + 1) value;
    endtask

    task automatic run_row(logic range, bit keep_start, bit flip_range);
        for (int k = 1; k <= ROW_TICKS; k++) begin
            wait_tick_end();
            check($sformatf("row with range %0d, tick %0d", range, k), expected(k, range));
            if (k == 1 && !keep_start)
                set_input_later(START, 1'b0);
            if (k == 20 && flip_range)
                set_input_later(RANGE, !range);
        end
    endtask

    // Last tick of a row that is not idle, lg aside, with start dropped after tick 1
    task automatic row_length(output int ticks);
        logic [0:7] busy;
        ticks = 0;
        for (int k = 1; k <= 400; k++) begin
            wait_tick_end();
            if (k == 1)
                set_input_later(START, 1'b0);
            busy = outputs;
            busy[LG] = 1'b0;
            if (busy !== IDLE)
                ticks = k;
        end
    endtask

    int colr_rise, cols_rise, shr_rise, shs_rise, tick_count, ticks;

    initial begin
        // reset with every input known
        #1 inputs = '0;
        #100;
        if ($isunknown(outputs) || outputs !== IDLE) begin
            errors++;
            $display("FAIL: reset leaves outputs %b, expected %b", outputs, IDLE);
        end
        #900;
        @(negedge inputs[CLK]) inputs[RST_N] = 1'b1;
        repeat (3) wait_tick_end();
        check("idle after reset", IDLE);

        // one low-gain row, range flipped during integration
        @(negedge inputs[CLK]);
        inputs[RANGE] = 1'b1;
        inputs[START] = 1'b1;
        run_row(1'b1, 1'b0, 1'b1);
        wait_tick_end();
        check("idle after one row", IDLE);

        // two high-gain rows back to back, then idle
        @(negedge inputs[CLK]);
        inputs[RANGE] = 1'b0;
        inputs[START] = 1'b1;
        run_row(1'b0, 1'b1, 1'b0);
        run_row(1'b0, 1'b0, 1'b0);
        wait_tick_end();
        check("idle after two rows", IDLE);

        // order of the edges, bit by bit
        @(negedge inputs[CLK]);
        inputs[RANGE] = 1'b1;
        inputs[START] = 1'b1;
        colr_rise = 0;
        cols_rise = 0;
        shr_rise = 0;
        shs_rise = 0;
        for (tick_count = 1; tick_count <= ROW_TICKS; tick_count++) begin
            wait_tick_end();
            if (tick_count == 1)
                set_input_later(START, 1'b0);
            if (outputs[SHR] && shr_rise == 0) shr_rise = tick_count;
            if (outputs[SHS] && shs_rise == 0) shs_rise = tick_count;
            // reads only, past the hold clear of tick 2
            if (tick_count > 2 && outputs[COLR] && colr_rise == 0) colr_rise = tick_count;
            if (tick_count > 2 && outputs[COLS] && cols_rise == 0) cols_rise = tick_count;
        end
        if (!(shr_rise > 0 && shr_rise < shs_rise && colr_rise > 0 && colr_rise < cols_rise)) begin
            errors++;
            $display("FAIL: rising ticks shr %0d shs %0d colr %0d cols %0d", shr_rise, shs_rise,
                     colr_rise, cols_rise);
        end

        // each reads bit on its own, N = 2 then N = 4
        @(negedge inputs[CLK]);
        inputs[READS_0] = 1'b1;
        inputs[START] = 1'b1;
        row_length(ticks);
        if (ticks != 123) begin
            errors++;
            $display("FAIL: a row with reads bit 0 set lasts %0d ticks, expected 123", ticks);
        end
        @(negedge inputs[CLK]);
        inputs[READS_0] = 1'b0;
        inputs[READS_1] = 1'b1;
        inputs[START] = 1'b1;
        row_length(ticks);
        if (ticks != 195) begin
            errors++;
            $display("FAIL: a row with reads bit 1 set lasts %0d ticks, expected 195", ticks);
        end
        inputs[READS_1] = 1'b0;

        // asynchronous reset in the middle of a row
        @(negedge inputs[CLK]);
        inputs[START] = 1'b1;
        repeat (5) wait_tick_end();
        #100 inputs[RST_N] = 1'b0;
        #10;
        check("asynchronous reset during a row", IDLE);
        if ($isunknown(outputs)) begin
            errors++;
            $display("FAIL: unknown output after reset: %b", outputs);
        end

        if (errors == 0)
            $display("PASS: tb_sequencer_cosim, bit order and row timing as documented");
        else
            $fatal(1, "FAIL: tb_sequencer_cosim, %0d errors", errors);
        $finish;
    end

endmodule

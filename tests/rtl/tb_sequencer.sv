`timescale 1ns / 1ps

// Sequencer against a table of the row for each N, named cases then random stimulus
module tb_sequencer;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  ROW_TICKS     = 87;
    localparam int  MODES         = 4;
    localparam int  MAX_ROW_TICKS = 339;
    localparam int  RANDOM_TICKS  = 100000;
    localparam int  SEED          = 32'h2545_f491;
    localparam int  SHOWN         = 20;

    // Output bits, in port order
    localparam int RS = 0, RST_N_PIX = 1, SHR = 2, SHS = 3, COLR = 4, COLS = 5, PRE = 6, LG = 7;
    localparam int OUTPUTS = 8;

    localparam logic [OUTPUTS-1:0] IDLE = 8'b0000_0010;

    // Ticks of a row of N = 1 in which each output is active (rst_n_pix is active low),
    // from the Sequence table. Every tick not listed shows the idle level.
    localparam int SPANS = 11;
    localparam int SPAN_SIGNAL[SPANS] = '{RS,  RST_N_PIX, SHR, SHS, PRE, PRE, PRE, COLR, COLR, COLS, COLS};
    localparam int SPAN_FIRST[SPANS]  = '{1,   1,         3,   51,  2,   68,  78,  2,    70,   2,    80};
    localparam int SPAN_LAST[SPANS]   = '{68,  7,         19,  67,  2,   68,  78,  2,    77,   2,    87};

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic range = 1'b0;
    logic [1:0] reads = 2'b00;
    wire  rs, rst_n_pix, shr, shs, colr, cols, pre, lg;
    wire  [OUTPUTS-1:0] observed = {lg, pre, cols, colr, shs, shr, rst_n_pix, rs};

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .range    (range),
        .reads    (reads),
        .rs       (rs),
        .rst_n_pix(rst_n_pix),
        .shr      (shr),
        .shs      (shs),
        .colr     (colr),
        .cols     (cols),
        .pre      (pre),
        .lg       (lg)
    );

    always #(HALF_PERIOD) clk = !clk;

    // Rows of every N, built step by step from the Fowler order. The row of N = 1 must
    // also match the span table above.
    localparam logic [OUTPUTS-1:0] RESET_ON = 8'b0000_0010;
    localparam logic [OUTPUTS-1:0] SHR_ON   = 8'b0000_0100;
    localparam logic [OUTPUTS-1:0] SHS_ON   = 8'b0000_1000;
    localparam logic [OUTPUTS-1:0] COLR_ON  = 8'b0001_0000;
    localparam logic [OUTPUTS-1:0] COLS_ON  = 8'b0010_0000;
    localparam logic [OUTPUTS-1:0] PRE_ON   = 8'b0100_0000;

    logic [OUTPUTS-1:0] row_table[MODES][MAX_ROW_TICKS+1];
    int                 row_ticks[MODES];
    int                 table_errors = 0;

    function automatic int fowler_row_ticks(int mode);
        return ROW_TICKS + 36 * ((1 << mode) - 1);
    endfunction

    task automatic steps(int mode, int count, logic [OUTPUTS-1:0] active);
        repeat (count) begin
            row_ticks[mode]++;
            row_table[mode][row_ticks[mode]] = IDLE ^ active;
        end
    endtask

    // Precharge, a tick with every switch off, then eight ticks of one select
    task automatic read_hold(int mode, logic [OUTPUTS-1:0] select);
        steps(mode, 1, PRE_ON);
        steps(mode, 1, '0);
        steps(mode, 8, select);
    endtask

    task automatic build_row(int mode);
        int sample_count = 1 << mode;
        int last_sample;
        row_ticks[mode] = 0;
        for (int k = 0; k <= MAX_ROW_TICKS; k++)
            row_table[mode][k] = IDLE;

        steps(mode, 1, RESET_ON);
        steps(mode, 1, RESET_ON | PRE_ON | COLR_ON | COLS_ON);
        steps(mode, 5, RESET_ON | SHR_ON);
        steps(mode, 12, SHR_ON);
        for (int k = 2; k <= sample_count; k++) begin
            read_hold(mode, COLR_ON);
            steps(mode, 8, SHR_ON);
        end
        steps(mode, 31, '0);
        steps(mode, 17, SHS_ON);
        last_sample = row_ticks[mode];
        read_hold(mode, COLR_ON);
        read_hold(mode, COLS_ON);
        for (int k = 2; k <= sample_count; k++) begin
            steps(mode, 8, SHS_ON);
            last_sample = row_ticks[mode];
            read_hold(mode, COLS_ON);
        end

        // rs from tick 1 through the tick after the last signal sample
        for (int k = 1; k <= last_sample + 1; k++)
            row_table[mode][k][RS] = 1'b1;

        if (row_ticks[mode] != fowler_row_ticks(mode)) begin
            table_errors++;
            $display("FAIL table: N = %0d row of %0d ticks, expected %0d", sample_count, row_ticks[mode],
                     fowler_row_ticks(mode));
        end
    endtask

    initial begin
        logic [OUTPUTS-1:0] span_row[ROW_TICKS+1];
        for (int k = 0; k <= ROW_TICKS; k++)
            span_row[k] = IDLE;
        for (int s = 0; s < SPANS; s++)
            for (int k = SPAN_FIRST[s]; k <= SPAN_LAST[s]; k++)
                span_row[k][SPAN_SIGNAL[s]] = !IDLE[SPAN_SIGNAL[s]];

        for (int mode = 0; mode < MODES; mode++)
            build_row(mode);
        for (int k = 0; k <= ROW_TICKS; k++)
            if (row_table[0][k] !== span_row[k]) begin
                table_errors++;
                $display("FAIL table: tick %0d of N = 1 is %b in the steps, %b in the spans", k,
                         row_table[0][k], span_row[k]);
            end
    end

    // Reference model
    // A row begins on an edge that sees start high in idle or in the last tick of its
    // row, and range and reads are latched on that edge. Every other edge just counts.
    int   model_tick = 0;
    int   model_mode = 0;
    logic model_lg = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_tick <= 0;
            model_mode <= 0;
            model_lg   <= 1'b0;
        end else if (model_tick == 0 || model_tick == row_ticks[model_mode]) begin
            model_tick <= start ? 1 : 0;
            model_mode <= start ? int'(reads) : model_mode;
            model_lg   <= start ? range : 1'b0;
        end else begin
            model_tick <= model_tick + 1;
        end
    end

    function automatic logic [OUTPUTS-1:0] expected();
        logic [OUTPUTS-1:0] bits = row_table[model_mode][model_tick];
        bits[LG] = model_lg;
        return bits;
    endfunction

    function automatic string output_name(int index);
        case (index)
            RS:        return "rs";
            RST_N_PIX: return "rst_n_pix";
            SHR:       return "shr";
            SHS:       return "shs";
            COLR:      return "colr";
            COLS:      return "cols";
            PRE:       return "pre";
            default:   return "lg";
        endcase
    endfunction

    // Bookkeeping
    int    failures = 0;
    int    samples = 0;
    string phase = "reset";

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s, t %0t: %s", phase, $time, message);
    endtask

    task automatic compare();
        logic [OUTPUTS-1:0] want = expected();
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if (observed[i] !== want[i])
                fail($sformatf("model tick %0d: %s is %b, expected %b", model_tick, output_name(i),
                               observed[i], want[i]));
    endtask

    // Checker
    // Outputs are compared a quarter period after each clock edge, in both halves of
    // the tick, so a reset asserted at a falling edge is seen before the next rising one.
    // Whenever colr or cols rises, the tick before must have pre, colr and cols all off.
    // A hold is never sampled while it is read, and never sampled without rs, and rs
    // falls only a tick after both holds have opened.
    // The edge that releases the pixel reset must change no other output, and rs must
    // not fall in the tick after a sample, unless rst_n was asserted since the last tick.
    logic [OUTPUTS-1:0] last_tick = IDLE;
    logic [OUTPUTS-1:0] others_changed;
    logic               reset_seen = 1'b1;

    always @(negedge rst_n) reset_seen = 1'b1;

    initial begin
        forever begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            compare();
            if ((colr && !last_tick[COLR]) || (cols && !last_tick[COLS]))
                if (last_tick[PRE] || last_tick[COLR] || last_tick[COLS])
                    fail($sformatf("colr or cols rises after a tick with pre %b colr %b cols %b",
                                   last_tick[PRE], last_tick[COLR], last_tick[COLS]));
            if ((shr && colr) || (shs && cols))
                fail($sformatf("a hold is sampled and read at once: shr %b colr %b shs %b cols %b",
                               shr, colr, shs, cols));
            if ((shr || shs) && !rs)
                fail($sformatf("a hold is sampled with rs off: shr %b shs %b", shr, shs));
            if (!rs && last_tick[RS] && (last_tick[SHR] || last_tick[SHS]) && !reset_seen)
                fail($sformatf("rs falls right after a sample: shr %b shs %b", last_tick[SHR],
                               last_tick[SHS]));
            others_changed = (observed ^ last_tick) & ~(OUTPUTS'(1) << RST_N_PIX);
            if (rst_n_pix && !last_tick[RST_N_PIX] && !reset_seen && others_changed != 0)
                fail($sformatf("the pixel reset releases with other outputs changing: %b to %b",
                               last_tick, observed));
            last_tick = observed;
            reset_seen = !rst_n;

            @(negedge clk);
            #(HALF_PERIOD / 2);
            compare();
        end
    end

    // Stimulus helpers
    // Inputs change on falling edges, half a period from the edges that sample them.
    // Only the mid-row reset case asserts rst_n between edges.
    // A tick k of a row lasts from the rising edge that begins it to the next one,
    // and tick_middle() returns a quarter period after its start.
    task automatic next_falling();
        @(negedge clk);
    endtask

    task automatic tick_middle();
        @(posedge clk);
        #(HALF_PERIOD / 2);
    endtask

    task automatic idle_ticks(int count);
        repeat (count) begin
            tick_middle();
            if (observed !== IDLE)
                fail($sformatf("outputs %b while idle, expected %b", observed, IDLE));
        end
    endtask

    // Named cases
    // Each case begins in idle, just after a falling edge, and ends in idle.

    // range toggles on every falling edge after the first tick, and lg keeps the
    // level that range had on the edge that began the row.
    task automatic case_range_latched(logic latched);
        phase = $sformatf("range latched at %b", latched);
        next_falling();
        start = 1'b1;
        range = latched;
        for (int k = 1; k <= ROW_TICKS; k++) begin
            tick_middle();
            if (lg !== latched)
                fail($sformatf("lg is %b in tick %0d, latched %b", lg, k, latched));
            next_falling();
            start = 1'b0;
            range = !range;
        end
        range = 1'b0;
        idle_ticks(2);
    endtask

    // Three rows with start held high. Each row latches its own range, and the
    // sequencer passes from tick 87 straight into the pixel reset of tick 1.
    task automatic case_back_to_back();
        logic [2:0] ranges = 3'b101;
        phase = "back-to-back rows";
        next_falling();
        start = 1'b1;
        range = ranges[0];
        for (int row = 0; row < 3; row++) begin
            for (int k = 1; k <= ROW_TICKS; k++) begin
                tick_middle();
                if (k == 1 && !(rs && !rst_n_pix))
                    fail($sformatf("row %0d does not begin with the pixel reset", row));
                if (lg !== ranges[row])
                    fail($sformatf("lg is %b in row %0d, latched %b", lg, row, ranges[row]));
                next_falling();
                if (k == ROW_TICKS - 1 && row < 2)
                    range = ranges[row+1];
                if (k == ROW_TICKS - 1 && row == 2)
                    start = 1'b0;
            end
        end
        idle_ticks(2);
    endtask

    // start is read only on the edge that ends an idle tick or tick 87. A row whose
    // start falls in mid-row runs on to tick 87 and is followed by idle, and a start
    // pulse that begins and ends inside a row is ignored.
    task automatic case_start_dropped();
        int select_ticks = 0;
        phase = "start dropped in mid-row";
        next_falling();
        start = 1'b1;
        range = 1'b1;
        for (int k = 1; k <= ROW_TICKS; k++) begin
            tick_middle();
            if (rs)
                select_ticks++;
            if (k == ROW_TICKS && !cols)
                fail("cols is off in tick 87");
            next_falling();
            if (k == 30)
                start = 1'b0;
            if (k == 40)
                start = 1'b1;
            if (k == 45)
                start = 1'b0;
        end
        if (select_ticks != 68)
            fail($sformatf("rs is on for %0d ticks, expected 68", select_ticks));
        idle_ticks(3);
    endtask

    // Reset in the middle of tick 30, between clock edges. Every output must be idle
    // 1 ns later, stay idle while reset is held with start high, and the row that
    // begins after the release must start from tick 1.
    task automatic case_reset_mid_row();
        phase = "reset in mid-row";
        next_falling();
        start = 1'b1;
        range = 1'b1;
        repeat (30) @(posedge clk);
        #(HALF_PERIOD / 4);
        rst_n = 1'b0;
        #1;
        compare();
        if (observed !== IDLE)
            fail($sformatf("outputs %b 1 ns after reset, expected %b", observed, IDLE));

        idle_ticks(3);
        next_falling();
        rst_n = 1'b1;
        range = 1'b0;
        tick_middle();
        if (observed !== row_table[0][1])
            fail($sformatf("first tick after reset shows %b, expected %b", observed, row_table[0][1]));
        next_falling();
        start = 1'b0;
        for (int k = 2; k <= ROW_TICKS; k++)
            tick_middle();
        idle_ticks(2);
    endtask

    // One row of each N. Every rise of colr or cols, the hold clear of tick 2 included,
    // comes after a tick with pre, colr and cols all off. Each hold is sampled N times
    // and read N times, and the row ends with a read of the signal hold in tick
    // 87 + 36 (N - 1).
    task automatic case_fowler_row(int mode);
        logic [OUTPUTS-1:0] row[MAX_ROW_TICKS+2];
        int row_end = fowler_row_ticks(mode);
        int colr_reads = 0, cols_reads = 0, shr_runs = 0, shs_runs = 0;
        phase = $sformatf("one row of N = %0d", 1 << mode);
        row[0] = observed;
        next_falling();
        start = 1'b1;
        reads = 2'(mode);
        for (int k = 1; k <= row_end + 1; k++) begin
            tick_middle();
            row[k] = observed;
            next_falling();
            start = 1'b0;
            reads = 2'(mode + k);
        end
        for (int k = 1; k <= row_end; k++) begin
            if ((row[k][COLR] && !row[k-1][COLR]) || (row[k][COLS] && !row[k-1][COLS])) begin
                if (row[k-1][PRE] || row[k-1][COLR] || row[k-1][COLS])
                    fail($sformatf("tick %0d before a select has pre %b colr %b cols %b", k - 1,
                                   row[k-1][PRE], row[k-1][COLR], row[k-1][COLS]));
                if (k > 2 && row[k][COLR])
                    colr_reads++;
                if (k > 2 && row[k][COLS])
                    cols_reads++;
            end
            if (row[k][SHR] && !row[k-1][SHR])
                shr_runs++;
            if (row[k][SHS] && !row[k-1][SHS])
                shs_runs++;
        end
        if (colr_reads != 1 << mode || cols_reads != 1 << mode)
            fail($sformatf("read rises seen: colr %0d, cols %0d", colr_reads, cols_reads));
        if (shr_runs != 1 << mode || shs_runs != 1 << mode)
            fail($sformatf("samples seen: shr %0d, shs %0d", shr_runs, shs_runs));
        if (!row[row_end][COLS] || row[row_end+1] !== IDLE)
            fail($sformatf("ticks %0d and %0d show %b and %b", row_end, row_end + 1, row[row_end],
                           row[row_end+1]));
        reads = 2'b00;
        idle_ticks(2);
    endtask

    // Rows of every N back to back, with start held high. reads and range run through
    // all their values during a row, and each row takes the pair that was set on the
    // edge that ends the row before.
    task automatic case_modes_back_to_back();
        localparam int ROWS = 7;
        int   modes[ROWS] = '{0, 3, 1, 0, 2, 3, 0};
        logic ranges[ROWS] = '{1, 0, 1, 1, 0, 1, 0};
        int   row_end;
        phase = "N changed between back-to-back rows";
        next_falling();
        start = 1'b1;
        reads = 2'(modes[0]);
        range = ranges[0];
        for (int row = 0; row < ROWS; row++) begin
            row_end = fowler_row_ticks(modes[row]);
            for (int k = 1; k <= row_end; k++) begin
                tick_middle();
                if (k == 1 && !(rs && !rst_n_pix))
                    fail($sformatf("row %0d does not begin with the pixel reset", row));
                if (k == row_end && !cols)
                    fail($sformatf("row %0d of N = %0d has cols off in tick %0d", row,
                                   1 << modes[row], k));
                if (lg !== ranges[row])
                    fail($sformatf("lg is %b in row %0d, latched %b", lg, row, ranges[row]));
                next_falling();
                if (k < row_end) begin
                    reads = 2'(k);
                    range = k[0];
                end else if (row < ROWS - 1) begin
                    reads = 2'(modes[row+1]);
                    range = ranges[row+1];
                end else begin
                    start = 1'b0;
                end
            end
        end
        reads = 2'b00;
        range = 1'b0;
        idle_ticks(2);
    endtask

    // Random stimulus
    // start is kept for a few ticks at a time, so rows are both cut short and run
    // back to back. range and reads change often, and reset comes now and then for 1 to
    // 3 ticks.
    int unsigned state = SEED;

    function automatic int unsigned draw(int unsigned limit);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % limit;
    endfunction

    task automatic random_stimulus();
        int reset_left = 0;
        phase = "random";
        for (int n = 0; n < RANDOM_TICKS; n++) begin
            next_falling();
            if (draw(8) == 0)
                start = !start;
            if (draw(3) == 0)
                range = !range;
            if (draw(5) == 0)
                reads = 2'(draw(4));
            if (reset_left > 0) begin
                reset_left--;
                rst_n = reset_left == 0;
            end else if (draw(400) == 0) begin
                rst_n = 1'b0;
                reset_left = 1 + draw(3);
            end
        end
        next_falling();
        rst_n = 1'b1;
        start = 1'b0;
    endtask

    initial begin
        repeat (3) next_falling();
        rst_n = 1'b1;
        idle_ticks(2);

        case_range_latched(1'b1);
        case_range_latched(1'b0);
        case_back_to_back();
        case_start_dropped();
        case_reset_mid_row();
        for (int mode = 0; mode < MODES; mode++)
            case_fowler_row(mode);
        case_modes_back_to_back();
        random_stimulus();
        repeat (MAX_ROW_TICKS + 2) tick_middle();

        // Both halves of every tick are compared, so fewer samples mean a stalled checker.
        if (samples < 2 * RANDOM_TICKS)
            $fatal(1, "checker compared only %0d samples", samples);
        $display("compared %0d samples", samples);
        $display("failures = %0d", failures + table_errors);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Row sequencer for the readout column, in rows of 0.5 us ticks counted from 1. A row
// resets the pixel, samples it onto the reset hold, integrates, samples it onto the signal
// hold, and the buffer reads each hold after its sample. In Fowler-N mode (N = 1 << reads)
// each hold is sampled and read N times and the converter averages each group of reads,
// while N = 1 is the plain CDS row. A row begins on a clock edge that sees start high and
// latches range and reads, rows follow back to back while start stays high, and every
// output comes straight from a flop to keep glitches off the level shifters.
module sequencer #(
    parameter int INTEGRATE_TICKS = 31
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic [1:0] reads,
    output logic       rs,
    output logic       rst_n_pix,
    output logic       shr,
    output logic       shs,
    output logic       colr,
    output logic       cols,
    output logic       pre,
    output logic       lg
);

    // The two hold openings set the CDS interval, and the last read sets the row
    // time. With 31 integration ticks they are 48 and 87 ticks, 24 us and 43.5 us at 2 MHz.
    // Each further Fowler sample adds a group of 18 ticks before the integration and
    // another after the signal sample, so a row of N = 8 takes 339 ticks.
    localparam int SAMPLE_TICKS      = 17;
    localparam int RESET_HOLD_OPENS  = 2 + SAMPLE_TICKS;
    localparam int CDS_TICKS         = INTEGRATE_TICKS + SAMPLE_TICKS;
    localparam int SIGNAL_HOLD_OPENS = RESET_HOLD_OPENS + CDS_TICKS;
    localparam int ROW_TICKS         = SIGNAL_HOLD_OPENS + 2 * (1 + 1 + 8);
    localparam int GROUP_TICKS       = 8 + 1 + 1 + 8;
    localparam int MAX_ROW_TICKS     = ROW_TICKS + 2 * 7 * GROUP_TICKS;
    localparam int COUNT_BITS        = $clog2(MAX_ROW_TICKS + 1);

    typedef logic [COUNT_BITS-1:0] tick_t;
    typedef logic [4:0]            slot_t;

    // Last tick of each step in a row of N = 1. The reset sample begins after the
    // clear, overlaps the reset from tick 3 to its release at the end of tick 7 and
    // stays closed 12 ticks after it. The first signal sample is as long, 17 ticks.
    localparam tick_t CLEAR         = 2;
    localparam tick_t RESET_END     = 7;
    localparam tick_t SHR_END       = tick_t'(RESET_HOLD_OPENS);
    localparam tick_t INTEGRATE_END = SHR_END + tick_t'(INTEGRATE_TICKS);
    localparam tick_t SHS_END       = tick_t'(SIGNAL_HOLD_OPENS);
    localparam tick_t PRE_RESET     = SHS_END + 1;
    localparam tick_t COLR_END      = PRE_RESET + 1 + 8;
    localparam tick_t PRE_SIGNAL    = COLR_END + 1;
    localparam tick_t COLS_END      = PRE_SIGNAL + 1 + 8;
    localparam tick_t ROW_END       = tick_t'(ROW_TICKS);

    // Slots of a Fowler group, counted from 1. A reset group reads the hold and then
    // samples the pixel onto it again. A signal group samples and then reads.
    localparam slot_t GROUP_END       = slot_t'(GROUP_TICKS);
    localparam slot_t RESET_PRE       = 1;
    localparam slot_t RESET_READ_END  = 10;
    localparam slot_t SIGNAL_SHS_END  = 8;
    localparam slot_t SIGNAL_PRE      = 9;

    // Ticks that the N - 1 groups on each side add to a row
    function automatic tick_t group_ticks(logic [1:0] mode);
        return tick_t'(GROUP_TICKS * ((1 << mode) - 1));
    endfunction

    // Tick 0 means idle
    tick_t      tick;
    tick_t      tick_next;
    slot_t      slot;
    slot_t      slot_next;
    logic [1:0] row_reads;
    logic [1:0] reads_next;
    tick_t      row_end;
    tick_t      extra;
    tick_t      middle;
    tick_t      select_end;
    logic       row_begins;
    logic       in_reset_groups;
    logic       in_middle;
    logic       in_signal_groups;
    logic       reset_group_pre;
    logic       reset_group_read;
    logic       reset_group_sample;
    logic       signal_group_sample;
    logic       signal_group_pre;
    logic       signal_group_read;

    always_comb begin
        row_end    = ROW_END + 2 * group_ticks(row_reads);
        row_begins = start && (tick == 0 || tick == row_end);
        if (row_begins)
            tick_next = 1;
        else if (tick == 0 || tick == row_end)
            tick_next = 0;
        else
            tick_next = tick + 1'b1;

        // Shape of the row that tick_next belongs to. The steps from the integration to
        // the read of the signal hold are those of N = 1, moved on by the reset groups.
        reads_next       = row_begins ? reads : row_reads;
        extra            = group_ticks(reads_next);
        middle           = tick_next - extra;
        in_reset_groups  = tick_next > SHR_END && tick_next <= SHR_END + extra;
        in_middle        = tick_next > SHR_END + extra && tick_next <= COLS_END + extra;
        in_signal_groups = tick_next > COLS_END + extra && tick_next <= COLS_END + 2 * extra;

        if (!(in_reset_groups || in_signal_groups))
            slot_next = 0;
        else if (slot == GROUP_END)
            slot_next = 1;
        else
            slot_next = slot + 1'b1;

        reset_group_pre     = in_reset_groups && slot_next == RESET_PRE;
        reset_group_read    = in_reset_groups && slot_next > RESET_PRE + 1 && slot_next <= RESET_READ_END;
        reset_group_sample  = in_reset_groups && slot_next > RESET_READ_END;
        signal_group_sample = in_signal_groups && slot_next <= SIGNAL_SHS_END;
        signal_group_pre    = in_signal_groups && slot_next == SIGNAL_PRE;
        signal_group_read   = in_signal_groups && slot_next > SIGNAL_PRE + 1;

        // rs falls after the precharge that follows the last signal sample
        if (extra == 0)
            select_end = PRE_RESET;
        else
            select_end = COLS_END + 2 * extra - tick_t'(1 + 8);
    end

    // Both holds are cleared to vpre in tick 2, so every first sample starts from the same
    // hold level. Closing a sample switch drags the column line, and the follower's gate
    // capacitance carries part of that kick onto the floating integration node, so a hold
    // that kept the previous row's level would give each frame an offset of its own.
    // Tick 1 keeps pre, colr and cols off after the previous row's last read.
    //
    // The pixel reset is held through tick 7 and releases on an edge of its own. The reset
    // sample closes when the clear ends, at the end of tick 2, while the reset still clamps
    // int, and the follower needs about 2 us to pull the 8 pF hold up from vpre. Released
    // earlier, int would float while the column still rose, and the follower's gate would
    // carry that rise onto it as a pedestal of about 100 mV. Had the release shared the
    // clear's edge, the level left on int would depend on which level shifter switched first.
    //
    // The reset hold stays closed 12 ticks after the release. The release freezes the
    // reset's kT/C on int, and the follower moves the 8 pF hold after it with a time
    // constant of about 1 us at ss and 85 C, so the hold must take all of that step for
    // the noise to cancel. Both first samples last 17 ticks from the cleared hold, so the
    // follower pulls both up from vpre equally far and the slow end of that rise leaves
    // no offset between them. Fowler groups re-sample for 8 ticks only, because a read
    // leaves the hold just 6% of the way to vpre.
    //
    // Row select is held one tick past the last signal sample, through the precharge tick
    // after it. A hold must open while the pixel still drives the column, because once rs
    // falls the column load pulls the column towards vss within nanoseconds.
    //
    // Fowler samples after the first are not cleared first. A read shares the 8 pF hold
    // with the 0.5 pF bus at vpre, so the read leaves the hold about 6% of the way to vpre
    // and the next sample must settle it again. That sample closes on the edge that ends
    // the read, which is harmless because the read was taken in the tick before and the
    // bus then sits at the hold's own level.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick      <= '0;
            slot      <= '0;
            row_reads <= '0;
            rs        <= 1'b0;
            rst_n_pix <= 1'b1;
            shr       <= 1'b0;
            shs       <= 1'b0;
            colr      <= 1'b0;
            cols      <= 1'b0;
            pre       <= 1'b0;
            lg        <= 1'b0;
        end else begin
            tick      <= tick_next;
            slot      <= slot_next;
            row_reads <= reads_next;
            rs        <= tick_next >= 1 && tick_next <= select_end;
            rst_n_pix <= !(tick_next >= 1 && tick_next <= RESET_END);
            shr       <= (tick_next > CLEAR && tick_next <= SHR_END) || reset_group_sample;
            shs       <= signal_group_sample
                         || (in_middle && middle > INTEGRATE_END && middle <= SHS_END);
            colr      <= tick_next == CLEAR || reset_group_read
                         || (in_middle && middle > PRE_RESET + 1 && middle <= COLR_END);
            cols      <= tick_next == CLEAR || signal_group_read
                         || (in_middle && middle > PRE_SIGNAL + 1 && middle <= COLS_END);
            pre       <= tick_next == CLEAR || reset_group_pre || signal_group_pre
                         || (in_middle && (middle == PRE_RESET || middle == PRE_SIGNAL));
            if (row_begins)
                lg <= range;
            else if (tick_next == 0)
                lg <= 1'b0;
        end
    end

endmodule

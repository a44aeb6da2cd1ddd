`timescale 1ns / 1ps

// Behavioural model of the readout column (spice/column.spice) for chip-level simulation.
// It takes the sequencer's logic lines and the detector's charge, and drives at each read the
// level that the column's buffer gives, from one table of CDS against charge a range (gain,
// debiasing and full-well clamp), the dark offset and a seeded read noise of the corner that
// CORNER names. Each fall of shr or shs samples the node onto its hold and each colr or cols
// read drives that hold's level, so Fowler-N follows from the lines. It holds no settling and
// no timing of its own, and valid only flags supplies outside the span its parameters hold in.
module column #(
    parameter string CORNER = "tt_3v3_27c",
    parameter int    SEED   = 1,
    parameter bit    NOISE  = 1
) (
    output real  out,
    output logic valid,
    input  real  charge_e,
    input  real  vdd,
    input  real  vddd,
    input  real  vrst,
    input  real  vpre,
    input  real  iref,
    input  logic rs,
    input  logic rst_n_pix,
    input  logic shr,
    input  logic shs,
    input  logic colr,
    input  logic cols,
    input  logic pre,
    input  logic lg
);

    // Parameters of each corner, written by python3 -m model.export_sv: TABLE_POINTS, the
    // references VRST_V, VPRE_V and IREF_A, and the variables that load_parameters sets
    // from the corner's name at time 0: the charge steps hg_step_e and lg_step_e, the
    // tables hg_cds and lg_cds (CDS in volts at the output), offset_v, column_v, share,
    // buffer_gain, and noise_v, the sigma in volts of a Fowler-N CDS for N = 1, 2, 4, 8.
    `include "column_parameters.svh"

    // Span of the supplies and references: the datasheet's operating conditions
    localparam real VDD_MIN   = 3.0;
    localparam real VDD_MAX   = 3.6;
    localparam real VDDD_MIN  = 1.08;
    localparam real VDDD_MAX  = 1.32;
    localparam real VREF_TOL  = 0.05;  // V, on vrst and vpre
    localparam real IREF_MAX  = 1.2;   // relative to IREF_A, which is also the minimum

    // Scale of $dist_normal's integer draws
    localparam int  DRAW_SCALE = 1000000;

    integer seed_state;
    real    reset_charge_e;   // charge_e at the release of the pixel reset
    bit     in_reset;
    int     row_reset_samples;
    real    hold_reset;       // output level that a read of each hold gives
    real    hold_signal;
    bit     warned_n;

    // CDS at the output for a charge in one range, from the table; past its last point
    // the level stays at the clamp.
    function automatic real cds(input real charge, input bit low_gain);
        real step, position, fraction, here, next;
        int  index;
        step = low_gain ? lg_step_e : hg_step_e;
        position = (charge < 0.0 ? 0.0 : charge) / step;
        if (position >= TABLE_POINTS - 1)
            return low_gain ? lg_cds[TABLE_POINTS-1] : hg_cds[TABLE_POINTS-1];
        index = $rtoi(position);
        fraction = position - index;
        here = low_gain ? lg_cds[index] : hg_cds[index];
        next = low_gain ? lg_cds[index + 1] : hg_cds[index + 1];
        return here + fraction * (next - here);
    endfunction

    function automatic real base_level();
        return buffer_gain * (share * column_v + (1.0 - share) * vpre);
    endfunction

    function automatic real collected();
        return in_reset ? 0.0 : charge_e - reset_charge_e;
    endfunction

    // Sigma of one signal-side sample for a row of n reset samples. The noise of both sides
    // is lumped on the signal samples, so the mean of n signal reads less the mean of n reset
    // reads has the model's Fowler-N sigma.
    function automatic real sample_sigma(input int n);
        case (n)
            1: return noise_v[0];
            2: return noise_v[1] * $sqrt(2.0);
            4: return noise_v[2] * 2.0;
            8: return noise_v[3] * $sqrt(8.0);
            default: return noise_v[0] * $sqrt(1.0 * n);
        endcase
    endfunction

    initial begin
        seed_state = SEED;
        reset_charge_e = 0.0;
        in_reset = 1'b1;
        row_reset_samples = 0;
        warned_n = 1'b0;
        load_parameters(CORNER);
        hold_reset = 0.0;
        hold_signal = 0.0;
        out = 0.0;
    end

    // An edge counts only between known levels, so the lines leaving X at the sequencer's
    // reset do nothing.
    logic rst_n_last, shr_last, shs_last;

    // Pixel reset: the node returns to its reset level and counts charge anew
    always @(rst_n_pix) begin
        if (rst_n_last === 1'b1 && rst_n_pix === 1'b0) begin
            in_reset = 1'b1;
            row_reset_samples = 0;
        end else if (rst_n_last === 1'b0 && rst_n_pix === 1'b1) begin
            in_reset = 1'b0;
            reset_charge_e = charge_e;
        end
        rst_n_last = rst_n_pix;
    end

    // A hold takes the node's level when its sample switch opens
    always @(shr) begin
        if (shr_last === 1'b1 && shr === 1'b0) begin
            if (rs !== 1'b1)
                $warning("column: reset hold sampled with the row not selected at %0t", $time);
            hold_reset = rs === 1'b1 ? base_level() - cds(collected(), lg) : buffer_gain * (1.0 - share) * vpre;
            row_reset_samples = row_reset_samples + 1;
        end
        shr_last = shr;
    end

    always @(shs) begin : signal_sample
        real noise;
        if (shs_last === 1'b1 && shs === 1'b0) begin
            noise = 0.0;
            if (NOISE) begin
                if (row_reset_samples != 1 && row_reset_samples != 2 && row_reset_samples != 4
                    && row_reset_samples != 8 && !warned_n) begin
                    $warning("column: %0d reset samples in a row; the noise of N = 1 is scaled by sqrt(N)",
                             row_reset_samples);
                    warned_n = 1'b1;
                end
                noise = sample_sigma(row_reset_samples) * $dist_normal(seed_state, 0, DRAW_SCALE) / DRAW_SCALE;
            end
            if (rs !== 1'b1)
                $warning("column: signal hold sampled with the row not selected at %0t", $time);
            hold_signal = rs === 1'b1 ? base_level() - cds(collected(), lg) - offset_v - noise
                                      : buffer_gain * (1.0 - share) * vpre;
        end
        shs_last = shs;
    end

    // The bus and the output follow the precharge or the hold being read
    always @(pre or colr or cols) begin
        if (pre) begin
            out = buffer_gain * vpre;
            if (colr && cols) begin
                hold_reset = out;
                hold_signal = out;
            end
        end else if (colr && !cols) begin
            out = hold_reset;
        end else if (cols && !colr) begin
            out = hold_signal;
        end
    end

    // Supplies and references against their span. A fall of valid that lasts 1 ps warns,
    // as does a valid still low 1 ps after time 0, so the order in which the supplies are
    // first set at time 0 does not.
    assign valid = vdd >= VDD_MIN && vdd <= VDD_MAX && vddd >= VDDD_MIN && vddd <= VDDD_MAX
                   && vrst >= VRST_V - VREF_TOL && vrst <= VRST_V + VREF_TOL
                   && vpre >= VPRE_V - VREF_TOL && vpre <= VPRE_V + VREF_TOL
                   && iref >= IREF_A && iref <= IREF_A * IREF_MAX;

    initial begin : supply_warning
        #0.001;
        forever begin
            if (valid !== 1'b1)
                $warning("column: supply or reference out of span at %0t: vdd %g, vddd %g, vrst %g, vpre %g, iref %g",
                         $time, vdd, vddd, vrst, vpre, iref);
            wait (valid === 1'b1);
            @(negedge valid);
            #0.001;
        end
    end

endmodule

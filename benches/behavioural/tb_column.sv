`timescale 1ns / 1ps

// Sequencer and behavioural column model, driven by a pattern that benches/behavioural.py
// writes as pattern.svh: the sequencer's inputs as timed assignments, the photocurrent
// as a piecewise-linear table, and STOP_NS. The testbench integrates the photocurrent
// into the detector's charge, and writes every change of the output and the logic lines
// to behavioural.txt in the folder it runs in, time in ns.
//
// The corner comes in as the macro TB_CORNER (iverilog -DTB_CORNER=\"ss_3v0_m40c\"), as
// Icarus Verilog 13 passes no string parameter of the testbench on to an instance.
`ifndef TB_CORNER
`define TB_CORNER "tt_3v3_27c"
`endif

module tb_column;

    parameter int    SEED   = 1;
    parameter bit    NOISE  = 0;
    parameter real   VDD    = 3.3;
    parameter real   VDDD   = 1.2;
    parameter real   VRST   = 2.6;
    parameter real   VPRE   = 0.5;
    parameter real   IREF   = 1e-6;

    localparam real ELECTRON = 1.602176634e-19;
    // Longest step of the charge while photocurrent flows
    localparam real CHARGE_STEP_NS = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       range_low = 1'b0;
    logic [1:0] reads = 2'b00;
    logic       rs, rst_n_pix, shr, shs, colr, cols, pre, lg;
    real        charge_e = 0.0;
    real        out;
    logic       valid;
    real        vdd = VDD, vddd = VDDD, vrst = VRST, vpre = VPRE, iref = IREF;

    sequencer core (
        .clk(clk), .rst_n(rst_n), .start(start), .range(range_low), .reads(reads),
        .rs(rs), .rst_n_pix(rst_n_pix), .shr(shr), .shs(shs), .colr(colr), .cols(cols),
        .pre(pre), .lg(lg)
    );

    column #(
        .CORNER(`TB_CORNER), .SEED(SEED), .NOISE(NOISE)
    ) dut (
        .out(out), .valid(valid), .charge_e(charge_e), .vdd(vdd), .vddd(vddd), .vrst(vrst),
        .vpre(vpre), .iref(iref), .rs(rs), .rst_n_pix(rst_n_pix), .shr(shr), .shs(shs),
        .colr(colr), .cols(cols), .pre(pre), .lg(lg)
    );

    `include "pattern.svh"

    // Charge of the piecewise-linear photocurrent, exact at each step
    initial begin : charge
        real done_e, t0, t1, i0, i1, span, tau;
        int  steps;
        done_e = 0.0;
        for (int k = 0; k < PHOT_POINTS - 1; k++) begin
            t0 = phot_ns[k];
            t1 = phot_ns[k + 1];
            i0 = phot_a[k];
            i1 = phot_a[k + 1];
            span = t1 - t0;
            if (i0 == 0.0 && i1 == 0.0) begin
                #(t1 - $realtime);
            end else begin
                steps = $rtoi(span / CHARGE_STEP_NS) + 1;
                for (int s = 1; s <= steps; s++) begin
                    tau = span * s / steps;
                    #(t0 + tau - $realtime);
                    charge_e = done_e + (i0 * tau + (i1 - i0) * tau * tau / (2.0 * span)) * 1e-9 / ELECTRON;
                end
            end
            done_e = done_e + 0.5 * (i0 + i1) * span * 1e-9 / ELECTRON;
            charge_e = done_e;
        end
    end

    integer trace;
    initial begin
        trace = $fopen("behavioural.txt", "w");
        $fdisplay(trace, "time_ns out colr cols shr shs rs lg valid");
        #(STOP_NS);
        $fclose(trace);
        $finish;
    end

    always @(out, colr, cols, shr, shs, rs, lg, valid)
        if (trace)
            $fdisplay(trace, "%.4f %.15e %0d %0d %0d %0d %0d %0d %0d", $realtime, out, colr, cols, shr, shs, rs, lg,
                      valid);

endmodule

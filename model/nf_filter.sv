// nf_filter: real-number model of newel-follower, one channel (I or Q), for a radio's top-level
// simulations. Three second-order sections in cascade, as the transistors' nf_bq1, nf_bq2 and
// nf_bq3 (each H = g / (1 + s/(Q w0) + s^2/w0^2), nf_biquad), then the output buffer's gain:
//
//   vout / vin = G_BUF * H1(s) H2(s) H3(s)
//
// vin is the differential voltage at the filter's pins INP - INN, vout the differential output
// OUTP - OUTN (volts). One sample a rising edge of clk; the clock's period must be the step
// NF_STEP_S that the parameters were discretised at. Each section's output is a register, so the
// cascade adds two steps of pure delay between vin and vout besides its own response.
//
// Parameters: f0, Q and g of each cell in each mode, G_BUF and the step come from
// nf_filter_params.svh, which the model bench (nf/model.py) writes from the transistors' .ac runs
// at one corner: each cell's in-situ response fitted by nf.fit.fit_biquad. None is typed in here.
// The trim code is searched once for each mode and held (the specification's use case 1), so each
// mode's parameter set is that of its code, NF_FIT_CODE_10M or NF_FIT_CODE_20M: with any other
// TRIM<3:0> the model still uses that code's set, drives code_ok low, and says so once.
`timescale 1ns / 1ps
module nf_filter (
    input  logic       clk,
    input  logic       rst_n,           // low: all states to zero
    input  logic       bw20,            // BW20: 0 the 10 MHz mode, 1 the 20 MHz mode (static)
    input  logic [3:0] trim,            // TRIM<3:0> (static): must be the mode's NF_FIT_CODE_*
    input  real        vin,             // INP - INN (V)
    output real        vout,            // OUTP - OUTN (V)
    output logic       code_ok          // trim is the mode's fitted code: the parameters are its
);
`include "nf_filter_params.svh"

    real y1, y2, y3;

    nf_biquad #(.STEP_S(NF_STEP_S),
                .F0_10M(NF_BQ1_F0_10M), .Q_10M(NF_BQ1_Q_10M), .G_10M(NF_BQ1_G_10M),
                .F0_20M(NF_BQ1_F0_20M), .Q_20M(NF_BQ1_Q_20M), .G_20M(NF_BQ1_G_20M))
        bq1 (.clk(clk), .rst_n(rst_n), .bw20(bw20), .u(vin), .y(y1));
    nf_biquad #(.STEP_S(NF_STEP_S),
                .F0_10M(NF_BQ2_F0_10M), .Q_10M(NF_BQ2_Q_10M), .G_10M(NF_BQ2_G_10M),
                .F0_20M(NF_BQ2_F0_20M), .Q_20M(NF_BQ2_Q_20M), .G_20M(NF_BQ2_G_20M))
        bq2 (.clk(clk), .rst_n(rst_n), .bw20(bw20), .u(y1), .y(y2));
    nf_biquad #(.STEP_S(NF_STEP_S),
                .F0_10M(NF_BQ3_F0_10M), .Q_10M(NF_BQ3_Q_10M), .G_10M(NF_BQ3_G_10M),
                .F0_20M(NF_BQ3_F0_20M), .Q_20M(NF_BQ3_Q_20M), .G_20M(NF_BQ3_G_20M))
        bq3 (.clk(clk), .rst_n(rst_n), .bw20(bw20), .u(y2), .y(y3));

    assign vout = (bw20 ? NF_GBUF_20M : NF_GBUF_10M) * y3;
    assign code_ok = (trim == (bw20 ? 4'(NF_FIT_CODE_20M) : 4'(NF_FIT_CODE_10M)));

    // simulation only: say once that another code runs on the fitted code's parameters
    logic told;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            told <= 1'b0;
        end else if (!code_ok && !told) begin
            $display("nf_filter: TRIM = %0d, but the parameters are those of code %0d (%s)",
                     trim, bw20 ? NF_FIT_CODE_20M : NF_FIT_CODE_10M, NF_FIT_WHERE);
            told <= 1'b1;
        end
    end
endmodule

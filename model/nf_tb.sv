// nf_tb: drives a record through nf_filter and writes the output record.
//
//   +in=FILE    input samples, one number a line: vin (V) at steps 0, 1, 2, ... of NF_STEP_S
//   +out=FILE   written: one line a sample, vout after the edge that took that input sample
//   +bw20=B     the mode pin, 0 or 1 (static)
//   +trim=N     TRIM<3:0> (static); the model says so if N is not the code it was fitted at
//
// The clock's period is NF_STEP_S (from the same parameter file as the model). Reset is held low
// for the first two edges, with vin at 0. Ends with $finish after the last sample; on a missing
// argument, an unreadable file or a garbled line it prints "nf_tb: error ..." and stops with
// $fatal, so that the caller sees a non-zero exit.
`timescale 1ns / 1ps
module nf_tb;
/* verilator lint_off UNUSEDPARAM */
`include "nf_filter_params.svh"
/* verilator lint_on UNUSEDPARAM */
    localparam real HALF_NS = NF_STEP_S * 0.5e9;   // half the clock period, in the timescale's ns

    logic clk = 1'b0, rst_n = 1'b0, bw20 = 1'b0;
    logic [3:0] trim = 4'd0;
    real vin = 0.0, vout, x;
    logic code_ok;
    int fin, fout, n, got, b, c;
    string fname_in, fname_out;

    nf_filter dut (.clk(clk), .rst_n(rst_n), .bw20(bw20), .trim(trim), .vin(vin), .vout(vout),
                   .code_ok(code_ok));

    initial begin
        if (!$value$plusargs("in=%s", fname_in) || !$value$plusargs("out=%s", fname_out)
            || !$value$plusargs("bw20=%d", b) || !$value$plusargs("trim=%d", c)) begin
            $display("nf_tb: error: need +in=FILE +out=FILE +bw20=B +trim=N");
            $fatal(1);
        end
        if (b < 0 || b > 1 || c < 0 || c > 15) begin
            $display("nf_tb: error: bw20 %0d or trim %0d out of range", b, c);
            $fatal(1);
        end
        bw20 = b[0];
        trim = c[3:0];
        fin = $fopen(fname_in, "r");
        if (fin == 0) begin
            $display("nf_tb: error: cannot read %s", fname_in);
            $fatal(1);
        end
        fout = $fopen(fname_out, "w");
        if (fout == 0) begin
            $display("nf_tb: error: cannot write %s", fname_out);
            $fatal(1);
        end
        repeat (2) begin
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
        end
        rst_n = 1'b1;
        n = 0;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%f\n", x);
            if (got != 1) begin
                if ($feof(fin)) break;
                $display("nf_tb: error: %s: line %0d is not a number", fname_in, n + 1);
                $fatal(1);
            end
            vin = x;
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            $fwrite(fout, "%.12e\n", vout);
            n = n + 1;
        end
        $fclose(fin);
        $fclose(fout);
        $display("nf_tb: %0d samples, BW20 = %0d, TRIM = %0d, code_ok = %0d", n, bw20, trim, code_ok);
        $finish;
    end
endmodule

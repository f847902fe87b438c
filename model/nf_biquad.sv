// nf_biquad: one second-order low-pass section of the newel-follower model, real-valued.
//
//   H(s) = g / (1 + s/(Q w0) + s^2/w0^2),  w0 = 2 pi f0
//
// State space (x1 the output, x2 its derivative over w0):
//   x1' = w0 x2
//   x2' = w0 (g u - x1 - x2/Q)          i.e.  x' = A x + B u,  y = x1
//   A = w0 [ 0  1 ; -1  -1/Q ],  B = w0 [ 0 ; g ]
//
// Discretised at the step T by the trapezoidal rule (bilinear transform) prewarped at f0, so the
// section's response at f0 is exact; a frequency f of the model answers as the continuous
// section at f0 tan(pi f T)/tan(pi f0 T), about f (1 + ((pi f T)^2 - (pi f0 T)^2)/3): at most
// 0.21 % off for f and f0 up to 25 MHz at T = 1 ns (the bench's fc moved 0.01-0.05 % by it):
//   (I - h A) x[n+1] = (I + h A) x[n] + h B (u[n+1] + u[n]),  h = tan(pi f0 T) / w0
// With a = h w0 = tan(pi f0 T) and d = det(I - h A) = 1 + a/Q + a^2 the inverse is written out:
//   x1[n+1] = ((1 + a/Q - a^2) x1[n] + 2 a x2[n]             + a^2 g (u[n+1] + u[n])) / d
//   x2[n+1] = (-2 a x1[n]            + (1 - a/Q - a^2) x2[n] + a   g (u[n+1] + u[n])) / d
// At DC (x2 = 0) x1 = g u. The section has two parameter sets, one a mode: BW20 = 0 the 10 MHz
// mode, BW20 = 1 the 20 MHz mode. The pin is static; if it moves, the states carry over.
`timescale 1ns / 1ps
module nf_biquad #(
    parameter real STEP_S = 1.0e-9,     // the sample step T (s): the clock's period
    parameter real F0_10M = 1.0e6,      // f0 (Hz), Q and gain g in the 10 MHz mode
    parameter real Q_10M = 0.7071,
    parameter real G_10M = 1.0,
    parameter real F0_20M = 2.0e6,      // the same in the 20 MHz mode
    parameter real Q_20M = 0.7071,
    parameter real G_20M = 1.0
) (
    input  logic clk,                   // one sample a rising edge
    input  logic rst_n,                 // low: states and the held input to zero
    input  logic bw20,                  // mode: 0 the 10 MHz set, 1 the 20 MHz set
    input  real  u,                     // input sample u[n+1], held over the edge
    output real  y                      // output x1[n+1] after the edge
);
    localparam real PI = 3.14159265358979323846;
    // a = tan(pi f0 T), d = 1 + a/Q + a^2, each mode
    localparam real A_10M = $tan(PI * F0_10M * STEP_S);
    localparam real A_20M = $tan(PI * F0_20M * STEP_S);
    localparam real D_10M = 1.0 + A_10M / Q_10M + A_10M * A_10M;
    localparam real D_20M = 1.0 + A_20M / Q_20M + A_20M * A_20M;

    real x1, x2, u_prev;                // state, and u[n] held for the trapezoid
    real a, q, g, d;                    // the mode's set

    assign a = bw20 ? A_20M : A_10M;
    assign q = bw20 ? Q_20M : Q_10M;
    assign g = bw20 ? G_20M : G_10M;
    assign d = bw20 ? D_20M : D_10M;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 <= 0.0;
            x2 <= 0.0;
            u_prev <= 0.0;
        end else begin
            x1 <= ((1.0 + a / q - a * a) * x1 + 2.0 * a * x2 + a * a * g * (u + u_prev)) / d;
            x2 <= (-2.0 * a * x1 + (1.0 - a / q - a * a) * x2 + a * g * (u + u_prev)) / d;
            u_prev <= u;
        end
    end

    assign y = x1;
endmodule

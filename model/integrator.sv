// active-RC integrator
`timescale 1ns/1fs
module integrator
  import expm2_pkg::*;
(
  input  logic step,   // solver phase: the step [t1-h, t1] has ended
  input  real  h,      // step, s
  input  logic rst,    // reset switches, high = closed
  input  real  u1,     // branch sources as seen by the summing node, V differential
  input  real  u2,
  input  real  u3,
  input  real  g1,     // branch conductances, S
  input  real  g2,
  input  real  g3,
  input  real  gcm,    // Rcm, summing node to AVSS, S
  input  real  c,      // integrating capacitor per side, F
  input  real  a0,     // OTA DC gain, V/V
  input  real  gbw,    // OTA unity-gain frequency in its integrator, Hz
  input  real  xmax,   // OTA output limit, V differential
  output real  x,      // output at the step's end, V differential
  output real  x_avg,  // output's mean over the step (trapezoid), V
  output real  vs      // summing node, V differential
);

  // Half circuit of the fully differential integrator, OTA output x = -a(s) vs:
  //   w = charge on C over C, so vs = x - w
  //   C dw/dt = gt vs - gu                  KCL at the summing node
  //   dx/dt   = -wt vs - (wt/a0) x          one-pole OTA, a(s) = a0 / (1 + s a0/wt)
  //   gu = g1 u1 + g2 u2 + g3 u3,  gt = g1 + g2 + g3 + gcm,  wt = 2 pi gbw
  // For a0, gbw -> infinity: dx/dt = -gu/C.

  real w = 0.0;
  real p11, p12, p21, p22, q1, q2;          // exact step for gu held
  real gt, wt, gu, wn, xn, x_old;
  real key_h = -1.0, key_gt, key_c, key_a0, key_wt;
  logic rst_was = 1'b1;

  initial begin
    x = 0.0;
    x_avg = 0.0;
    vs = 0.0;
  end

  always @(step) begin
    gt = g1 + g2 + g3 + gcm;
    wt = 6.283185307179586 * gbw;
    // step matrices, again only when a value moved
    if (h != key_h || gt != key_gt || c != key_c || a0 != key_a0 || wt != key_wt) begin
      expm2(-gt / c, gt / c, wt, -wt * (1.0 + 1.0 / a0), -1.0 / c, 0.0, h,
            p11, p12, p21, p22, q1, q2);
      key_h = h; key_gt = gt; key_c = c; key_a0 = a0; key_wt = wt;
    end
    x_old = x;
    if (rst || rst_was) begin
      // reset: both plates' charge difference zero
      w = 0.0;
      x = 0.0;
    end else begin
      gu = g1 * u1 + g2 * u2 + g3 * u3;
      wn = p11 * w + p12 * x + q1 * gu;
      xn = p21 * w + p22 * x + q2 * gu;
      w = wn;
      // output limit
      x = (xn > xmax) ? xmax : ((xn < -xmax) ? -xmax : xn);
    end
    rst_was = rst;
    x_avg = 0.5 * (x_old + x);
    vs = x - w;
  end

endmodule

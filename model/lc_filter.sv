// LC filter and load
`timescale 1ns/1fs
module lc_filter
  import expm2_pkg::*;
(
  input  logic step,   // solver phase: the step has ended
  input  real  h,      // step, s
  input  real  vbr,    // OUTP - OUTN, mean over the step, V
  input  real  lf,     // inductor per leg, H
  input  real  rl,     // its series resistance, ohm
  input  real  cf,     // capacitor across the load, F
  input  real  rload,  // load, ohm
  output real  i_l,    // current out of OUTP into its inductor (= into OUTN), A
  output real  vload   // FP - FN, V
);

  // No common-mode path, so the legs carry i and -i:
  //   2 lf di/dt = vbr - 2 rl i - v
  //   cf dv/dt   = i - v / rload
  // exact over a step with vbr held

  real p11, p12, p21, p22, q1, q2, i_next, v_next;
  real key_h = -1.0, key_lf, key_rl, key_cf, key_rload;

  initial begin
    i_l = 0.0;
    vload = 0.0;
  end

  always @(step) begin
    if (h != key_h || lf != key_lf || rl != key_rl || cf != key_cf || rload != key_rload) begin
      expm2(-rl / lf, -0.5 / lf, 1.0 / cf, -1.0 / (rload * cf), 0.5 / lf, 0.0, h,
            p11, p12, p21, p22, q1, q2);
      key_h = h; key_lf = lf; key_rl = rl; key_cf = cf; key_rload = rload;
    end
    i_next = p11 * i_l + p12 * vload + q1 * vbr;
    v_next = p21 * i_l + p22 * vload + q2 * vbr;
    i_l = i_next;
    vload = v_next;
  end

endmodule

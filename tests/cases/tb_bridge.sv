// H-bridge known answers
`timescale 1ns/1fs
module tb_bridge;
  logic step = 1'b0, pwm_p = 1'b0, pwm_n = 1'b0;
  real  t0 = 0.0, t1 = 0.0, i_l = 0.1, outp, outn, ipvdd;
  real  sum_p = 0.0, sum_n = 0.0, sum_dd = 0.0;
  int   k;
  bridge u_br (
      .step(step), .t0(t0), .t1(t1), .pwm_p(pwm_p), .pwm_n(pwm_n), .i_l(i_l), .pvdd(3.3), .rpk_pvdd(0.05),
      .rpk_pvss(0.05), .tdel(4.0e-9), .tdead(1.7e-9), .ron_hs(0.7), .ron_ls(0.6), .vdiode(0.8),
      .outp(outp), .outn(outn), .ipvdd(ipvdd));

  // steps of 3.90625 ns over 0 .. 500 ns, accumulating the nodes' integrals
  initial begin
    for (k = 0; k < 128; k = k + 1) begin
      t0 = k * 3.90625e-9;
      t1 = (k + 1) * 3.90625e-9;
      #3.90625;
      #0.000001 step = ~step;
      #0.000001;
      sum_p = sum_p + outp * 3.90625e-9;
      sum_n = sum_n + outn * 3.90625e-9;
      sum_dd = sum_dd + ipvdd * 3.90625e-9;
    end
    $display("int_p = %.12g", sum_p);
    $display("int_n = %.12g", sum_n);
    $display("int_dd = %.12g", sum_dd);
    $finish;
  end

  // drives: P high from 100.1 to 300.1 ns, N its complement (both low before 50 ns)
  initial begin
    #50.0 pwm_n = 1'b1;
    #50.1 pwm_p = 1'b1; pwm_n = 1'b0;
    #200.0 pwm_p = 1'b0; pwm_n = 1'b1;
  end
endmodule

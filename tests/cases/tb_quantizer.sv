// quantizer known answers
`timescale 1ns/1fs
module tb_quantizer;
  logic step = 1'b0, clkc = 1'b0;
  real  t0 = 0.0, t1 = 0.0, x2 = 0.0, xbus;
  logic [7:0] d;
  logic [3:0] code;
  int   k;
  quantizer u_q (
      .step(step), .t0(t0), .t1(t1), .x2(x2), .clkc(clkc), .tbus(11.0e-9), .tcmp(1.5e-9),
      .thr0(-0.4375), .thr1(-0.3125), .thr2(-0.1875), .thr3(-0.0625),
      .thr4(0.0625), .thr5(0.1875), .thr6(0.3125), .thr7(0.4375),
      .d(d), .code(code), .xbus(xbus));

  // X2 a ramp of 2 V/us from -0.5 V at t = 0; strobes at 100.1, 300.1, 450.1 ns
  initial begin
    for (k = 0; k < 128; k = k + 1) begin
      t0 = k * 3.90625e-9;
      t1 = (k + 1) * 3.90625e-9;
      #3.90625;
      x2 = -0.5 + 2.0e6 * t1;
      #0.000001 step = ~step;
      #0.000001;
      if (k == 31) $display("code_a = %0d", code);
      if (k == 80) $display("code_b = %0d", code);
      if (k == 118) $display("code_c = %0d", code);
      if (k == 118) $display("d_c = %b", d);
    end
    $display("xbus_end = %.9g", xbus);
    $finish;
  end
  initial begin
    #100.1 clkc = 1'b1; #20 clkc = 1'b0;
    #180 clkc = 1'b1; #20 clkc = 1'b0;
    #130 clkc = 1'b1; #20 clkc = 1'b0;
  end
endmodule

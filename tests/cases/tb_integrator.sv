// integrator known answers
`timescale 1ns/1fs
module tb_integrator;
  logic step = 1'b0, rst = 1'b0;
  real  u1 = 0.0, a0 = 1.0e9, gbw = 1.0e12, xmax = 100.0;
  real  x, x_avg, vs;
  integrator u_int (
      .step(step), .h(3.90625e-9), .rst(rst), .u1(u1), .g1(1.0 / 20.0e3), .u2(0.0), .g2(1.0 / 60.0e3),
      .u3(0.0), .g3(0.0), .gcm(1.0 / 12766.0), .c(30.0e-12), .a0(a0), .gbw(gbw), .xmax(xmax),
      .x(x), .x_avg(x_avg), .vs(vs));

  // a step, then 1 fs for the block to run before anything is read or set
  task automatic steps(input int n);
    int i;
    for (i = 0; i < n; i = i + 1) begin
      #3.90625 step = ~step;
      #0.000001;
    end
  endtask

  initial begin
    // ideal OTA: -0.5 V through 20 k into 30 pF for 256 steps (1 us)
    rst = 1'b1; steps(2); rst = 1'b0; steps(1);
    u1 = -0.5;
    steps(256);
    $display("ramp_x = %.9g", x);
    // reset
    rst = 1'b1; steps(2);
    $display("reset_x = %.9g", x);
    // a0 = 10: leaky, to -a0 gu/gt
    a0 = 10.0; gbw = 100.0e6; rst = 1'b0; steps(1);
    steps(12800);
    $display("leak_x = %.9g", x);
    $display("leak_vs = %.9g", vs);
    // output limit
    a0 = 3162.0; xmax = 1.2;
    steps(2560);
    $display("clamp_x = %.9g", x);
    $finish;
  end
endmodule

// LC filter known answers
`timescale 1ns/1fs
module tb_filter;
  logic step = 1'b0;
  real  vbr = 0.0, i_l, vload;
  int   i;
  lc_filter u_flt (.step(step), .h(3.90625e-9), .vbr(vbr), .lf(22.0e-6), .rl(1.04), .cf(25.6e-9), .rload(32.0),
                   .i_l(i_l), .vload(vload));
  initial begin
    // 1.5 V held for 100 us
    vbr = 1.5;
    for (i = 0; i < 25600; i = i + 1) begin
      #3.90625 step = ~step;
      #0.000001;
    end
    $display("dc_vload = %.9g", vload);
    $display("dc_i = %.9g", i_l);
    // then 0 V: after one step of 3.90625 ns, di = -(vload + 2 rl i) h / (2 lf)
    vbr = 0.0;
    #3.90625 step = ~step;
    #0.000001;
    $display("step_i = %.12g", i_l);
    $finish;
  end
endmodule

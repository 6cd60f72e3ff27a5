// pwm_cosim: one-input-vector, one-output-vector wrapper of pwm_gen for ngspice's d_cosim.
// vlnggen reorders ports, so the module has exactly one input vector and one output vector; the
// library is named after this file (it comes first on vlnggen's command line).
// In a deck: adut [clk en d7 d6 d5 d4 d3 d2 d1 d0] [clkc pwm_p pwm_n rst] pwm   (MSB first).
module pwm_cosim (
    input  wire [9:0] in_v,   // {clk, en, d[7:0]}
    output wire [3:0] out_v   // {clkc, pwm_p, pwm_n, rst}
);
  pwm_gen u_pwm (
      .clk  (in_v[9]),
      .en   (in_v[8]),
      .d    (in_v[7:0]),
      .clkc (out_v[3]),
      .pwm_p(out_v[2]),
      .pwm_n(out_v[1]),
      .rst  (out_v[0])
  );
endmodule

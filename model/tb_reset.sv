// reset test (Icarus)
`timescale 1ns / 1ps
module tb_reset;

  // +params=FILE: the model's parameters. Every flop and the logic inputs start unknown.
  logic       clk;
  logic       en;
  real        vinp = 0.9, vinn = 0.9;
  logic [7:0] d;
  logic [3:0] code;
  logic       clkc, pwm_p, pwm_n, rst, step_done;
  real        outp, outn, vload, x1, x2, ipvdd, t_step, vbr_int, vload_int;

  classd_model u_dut (
      .clk(clk), .en(en), .vinp(vinp), .vinn(vinn), .rst(rst), .clkc(clkc), .pwm_p(pwm_p), .pwm_n(pwm_n),
      .d(d), .code(code), .outp(outp), .outn(outn), .vload(vload), .x1(x1), .x2(x2), .ipvdd(ipvdd),
      .t_step(t_step), .vbr_int(vbr_int), .vload_int(vload_int), .step_done(step_done));

  int unknowns = 0;
  int checks = 0;

  // outputs unknown, or away from their reset level: drives low, resets closed, no strobe, both
  // bridge nodes of the model within 0.1 V of PVSS
  task automatic check(input string when);
    logic [3:0] got, want;
    got  = {pwm_p, pwm_n, rst, clkc};
    want = 4'b0010;
    checks++;
    for (int i = 0; i < 4; i++)
      if (got[i] !== want[i]) begin
        unknowns++;
        $display("reset test: %s: logic output %0d is %b, %b expected", when, 3 - i, got[i], want[i]);
      end
    if (!(outp > -0.1 && outp < 0.1)) begin
      unknowns++;
      $display("reset test: %s: OUTP at %g V", when, outp);
    end
    if (!(outn > -0.1 && outn < 0.1)) begin
      unknowns++;
      $display("reset test: %s: OUTN at %g V", when, outn);
    end
  endtask

  initial begin
    // clock stopped low; en driven from unknown to 0 (not from a declaration)
    #1 clk = 1'b0;
    #4 en = 1'b0;
    #1 check("en low, clock stopped, at once");
    #20 check("en low, clock stopped, 20 ns");
    #500 check("en low, clock stopped, 500 ns");
    // clock running, en held low
    repeat (64) begin
      #14.625 clk = 1'b1;
      #1 check("en low, clock running, after a rising edge");
      #14.625 clk = 1'b0;
      #1 check("en low, clock running, after a falling edge");
    end
    $display("reset test: %0d checks of 6 outputs", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

// PWM logic bench around the model
`timescale 1ns/1fs
module tb_logic;

  // plusargs
  //   +params=FILE   the model's parameters (model/params/*.txt)
  //   +case=NAME     run: the logic's checks at nominal parameters, with a 2x overload and its recovery
  //                  fullscale: full scale at 1 kHz and 20 Hz, which must not fire the overload detector
  // stdout: each failed check, the recovery time, then failures = N

  logic       clk = 1'b0;
  logic       en;
  logic       run_clk = 1'b1;
  real        vinp = 0.9, vinn = 0.9;
  logic       rst, clkc, pwm_p, pwm_n, step_done;
  logic [7:0] d;
  logic [3:0] code;
  real        outp, outn, vload, x1, x2, ipvdd, t_step, vbr_int, vload_int;

  classd_model u_dut (
      .clk(clk), .en(en), .vinp(vinp), .vinn(vinn), .rst(rst), .clkc(clkc), .pwm_p(pwm_p), .pwm_n(pwm_n),
      .d(d), .code(code), .outp(outp), .outn(outn), .vload(vload), .x1(x1), .x2(x2), .ipvdd(ipvdd),
      .t_step(t_step), .vbr_int(vbr_int), .vload_int(vload_int), .step_done(step_done));

  pwm_check u_check (.clk(clk), .en(en), .d(d), .clkc(clkc), .pwm_p(pwm_p), .pwm_n(pwm_n), .rst(rst));

  // clock: 32 MHz, stopped (held where it is) while run_clk is low
  always #15.625 if (run_clk) clk = ~clk;

  // input: vdc + amp sin(2 pi freq t), updated every 1/8 slot
  real vdc = 0.0, amp = 0.0, freq = 1.0e3, vin;
  initial begin
    #1.953125;
    forever begin
      vin = vdc + amp * $sin(6.283185307179586 * freq * $realtime * 1.0e-9);
      vinp = 0.9 + 0.5 * vin;
      vinn = 0.9 - 0.5 * vin;
      #3.90625;
    end
  end

  int    failures = 0;
  string which;

  task automatic fail(input string what);
    failures++;
    $display("logic bench FAILED at %0.3f us: %s", $realtime * 1.0e-3, what);
  endtask

  // samples with code 0 or 8 since a time
  int    extremes = 0, run_now = 0, run_max = 0;
  realtime t_last_extreme = 0.0;
  always @(posedge clkc) begin
    #20;  // the decision, taken tcmp after the strobe
    if (en === 1'b1 && (code == 4'd0 || code == 4'd8)) begin
      extremes++;
      run_now++;
      if (run_now > run_max) run_max = run_now;
      t_last_extreme = $realtime;
    end else run_now = 0;
  end

  task automatic wait_us(input real us);
    #(us * 1.0e3);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", which)) which = "run";
    // en driven from unknown to low, then the first enable
    #1 en = 1'b0;
    if (which == "run") begin
      // a 20 kHz tone at -6 dBFS runs every code from 1 to 7 through the logic
      amp = 0.5;
      freq = 20.0e3;
      wait_us(2.0);
      en = 1'b1;
      wait_us(100.0);
      // en low mid-slot with the clock running, then enabled again
      #7.3 en = 1'b0;
      wait_us(2.0);
      en = 1'b1;
      wait_us(50.0);
      // clock stopped high, en low with no clock, then the clock again with en low, then enabled
      @(posedge clk);
      #3 run_clk = 1'b0;
      wait_us(1.0);
      en = 1'b0;
      wait_us(1.0);
      run_clk = 1'b1;
      wait_us(2.0);
      en = 1'b1;
      wait_us(50.0);
      if (u_check.fires != 0) fail($sformatf("overload detector fired %0d times at -6 dBFS", u_check.fires));
      // 2x overload: twice full scale held for 25 ms (the detector's run is 40000 samples, 10 ms), then
      // the tone again
      amp = 0.0;
      vdc = 2.0;
      wait_us(25000.0);
      if (u_check.fires == 0) fail("a 2x overload did not fire the overload detector");
      vdc = 0.0;
      amp = 0.5;
      freq = 1.0e3;
      t_last_extreme = $realtime;
      wait_us(200.0);
      $display("overload: the detector fired %0d times; codes 0 or 8 last seen %0.2f us after the overload ended",
               u_check.fires, (t_last_extreme - ($realtime - 200.0e3)) * 1.0e-3);
      if (t_last_extreme > $realtime - 150.0e3) fail("no recovery within 50 us of a 2x overload");
    end else if (which == "fullscale") begin
      // full scale at 1 kHz, then a period at 20 Hz: the detector must not fire
      amp = 1.0;
      freq = 1.0e3;
      wait_us(2.0);
      en = 1'b1;
      wait_us(2000.0);
      en = 1'b0;
      freq = 20.0;
      wait_us(2.0);
      en = 1'b1;
      wait_us(50000.0);
      $display("full scale: %0d samples at code 0 or 8, the longest run %0d; the detector fired %0d times",
               extremes, run_max, u_check.fires);
      if (u_check.fires != 0) fail($sformatf("the overload detector fired %0d times at full scale", u_check.fires));
    end else begin
      $fatal(1, "tb_logic: unknown +case=%s", which);
    end
    $display("logic checks: %0d samples checked, %0d failed checks of the checker", u_check.samples_checked, u_check.failures);
    if (u_check.samples_checked < 100) fail("fewer than 100 samples checked");
    $display("failures = %0d", failures + u_check.failures);
    $finish;
  end

endmodule

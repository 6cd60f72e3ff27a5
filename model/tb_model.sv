// model testbench
`timescale 1ns/1fs
module tb_model;

  // plusargs
  //   +params=FILE   the model's parameters (key = value, see classd_model)
  //   +out=FILE      one row per sample (strobe edge to strobe edge): t_s (window end), vload_v and
  //                  vbr_v (window means of the load and of OUTP - OUTN), code (decided in the
  //                  window), x1_v, x2_v (at the window end)
  //   +tstop=s       end of the run
  //   +vdc=V +amp=V +freq=Hz   input VINP - VINN = vdc + amp sin(2 pi freq t), common mode 0.9 V
  //   +tsettle=s     start of the code histogram and of the X1, X2 peaks, taken at the step ends (default 0)
  //   +ten=s         EN rises (default 2 us)
  // stdout: samples, code_min, code_max, code_hist_K (K = 0..8), x1_peak_v, x2_peak_v after tsettle

  logic       clk = 1'b0;
  logic       en;
  real        vinp = 0.9, vinn = 0.9;
  logic       rst, clkc, pwm_p, pwm_n, step_done;
  logic [7:0] d;
  logic [3:0] code;
  real        outp, outn, vload, x1, x2, ipvdd, t_step, vbr_int, vload_int;

  classd_model u_dut (
      .clk(clk), .en(en), .vinp(vinp), .vinn(vinn), .rst(rst), .clkc(clkc), .pwm_p(pwm_p), .pwm_n(pwm_n),
      .d(d), .code(code), .outp(outp), .outn(outn), .vload(vload), .x1(x1), .x2(x2), .ipvdd(ipvdd),
      .t_step(t_step), .vbr_int(vbr_int), .vload_int(vload_int), .step_done(step_done));

  real   vdc = 0.0, amp = 0.0, freq = 1.0e3, tstop = 0.0, tsettle = 0.0, ten = 2.0e-6;
  string out;
  int    fd;

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: no +out=FILE");
    if (!$value$plusargs("tstop=%f", tstop) || !(tstop > 0.0)) $fatal(1, "tb_model: no +tstop=s");
    void'($value$plusargs("vdc=%f", vdc));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("tsettle=%f", tsettle));
    void'($value$plusargs("ten=%f", ten));
    if (!(ten > 0.0)) $fatal(1, "tb_model: +ten must be above 0");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", out);
    $fdisplay(fd, "t_s vload_v vbr_v code x1_v x2_v");
  end

  // clock: 32 MHz
  always #15.625 clk = ~clk;

  // EN: low, then high at ten
  initial begin
    en = 1'b0;
    #(ten * 1.0e9) en = 1'b1;
  end

  // input: a value at the middle of each 1/8 slot
  real vin, now_ns;
  initial begin
    #1.953125;
    forever begin
      now_ns = $realtime;  // read alone: Verilator 5.046 truncates it inside a product
      vin = vdc + amp * $sin(6.283185307179586 * freq * now_ns * 1.0e-9);
      vinp = 0.9 + 0.5 * vin;
      vinn = 0.9 - 0.5 * vin;
      #3.90625;
    end
  end

  // samples: windows from one strobe edge to the next (the step that ends at the edge)
  logic  strobe_seen = 1'b0, open = 1'b0;
  real   t_open, vbr_open, vload_open, x1_peak = 0.0, x2_peak = 0.0;
  int    hist [0:8];
  int    samples = 0, i;

  initial for (i = 0; i <= 8; i = i + 1) hist[i] = 0;

  always @(posedge clkc) strobe_seen = 1'b1;

  always @(step_done) begin
    if (t_step > tsettle) begin
      if ((x1 < 0.0 ? -x1 : x1) > x1_peak) x1_peak = (x1 < 0.0 ? -x1 : x1);
      if ((x2 < 0.0 ? -x2 : x2) > x2_peak) x2_peak = (x2 < 0.0 ? -x2 : x2);
    end
    if (strobe_seen) begin
      if (open) begin
        $fdisplay(fd, "%.12e %.12e %.12e %0d %.9e %.9e", t_step, (vload_int - vload_open) / (t_step - t_open),
                  (vbr_int - vbr_open) / (t_step - t_open), code, x1, x2);
        if (t_open >= tsettle) begin
          hist[code] = hist[code] + 1;
          samples = samples + 1;
        end
      end
      open = 1'b1;
      t_open = t_step;
      vbr_open = vbr_int;
      vload_open = vload_int;
      strobe_seen = 1'b0;
    end
  end

  // end: the summary
  initial begin
    #(tstop * 1.0e9);
    $fclose(fd);
    $display("samples = %0d", samples);
    for (i = 0; i <= 8 && hist[i] == 0; i = i + 1);
    $display("code_min = %0d", i);
    for (i = 8; i >= 0 && hist[i] == 0; i = i - 1);
    $display("code_max = %0d", i);
    for (i = 0; i <= 8; i = i + 1) $display("code_hist_%0d = %0d", i, hist[i]);
    $display("x1_peak_v = %.6g", x1_peak);
    $display("x2_peak_v = %.6g", x2_peak);
    $finish;
  end

endmodule

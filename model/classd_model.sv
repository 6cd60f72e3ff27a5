// class-D channel, real-number model
`timescale 1ns/1fs
module classd_model (
  input  logic       clk,        // 32 MHz slot clock
  input  logic       en,         // enable, high = run
  input  real        vinp,       // input sources, each behind rs_ohm, V
  input  real        vinn,
  output logic       rst,        // integrator resets from the PWM logic, high = closed
  output logic       clkc,       // comparator strobe from the PWM logic
  output logic       pwm_p,      // leg drives from the PWM logic
  output logic       pwm_n,
  output logic [7:0] d,          // quantizer thermometer, held between strobes
  output logic [3:0] code,       // ones of d: the code of the last decision
  output real        outp,       // bridge nodes, mean over the last step, V
  output real        outn,
  output real        vload,      // load voltage FP - FN at the last step's end, V
  output real        x1,         // INT1 output, V differential
  output real        x2,         // INT2 output, V differential
  output real        ipvdd,      // PVDD current, mean over the last step, A
  output real        t_step,     // end of the last step, s
  output real        vbr_int,    // integral of OUTP - OUTN from 0 to t_step, V s
  output real        vload_int,  // integral of the load voltage from 0 to t_step, V s
  output logic       step_done   // toggles when a step is complete
);

  // Parameters: read at time 0 from the key = value file named by +params=FILE ('#' starts a
  // comment). Each key is required once; a missing file, key or value, an unknown or repeated key,
  // or a value out of range stops the run ($fatal, exit 1).
  //   source     rs_ohm                    input source, per side
  //   INT1       rin_ohm rfb1_ohm c1_f   per side; no Rcm (summing nodes at the resistors' own CM)
  //              gres_s                    resonator conductance X2 -> INT1, 0 = none
  //              ota1_gain_db ota1_gbw_hz ota1_xmax_v   DC gain, unity-gain frequency (the pole that
  //                                        gives the integrator its lag in place), output limit
  //   INT2       r12_ohm rff_ohm rfb2_ohm rcm2_ohm c2_f
  //              ota2_gain_db ota2_gbw_hz ota2_xmax_v
  //   quantizer  tbus_s tcmp_s             input bus lag, strobe edge to the sampling instant
  //              thr0_v .. thr7_v          trip points, differential
  //   bridge     pvdd_v rpk_pvdd_ohm rpk_pvss_ohm     board supply, package resistances
  //              tdel_s tdead_s ron_hs_ohm ron_ls_ohm vdiode_v
  //   filter     lf_h rl_ohm cf_f rload_ohm           per leg lf, rl; cf across the load
  //   solver     step_s                    at most 1/8 slot (3.90625 ns)
  real rs_ohm;
  real rin_ohm, rfb1_ohm, c1_f, gres_s, ota1_gain_db, ota1_gbw_hz, ota1_xmax_v;
  real r12_ohm, rff_ohm, rfb2_ohm, rcm2_ohm, c2_f, ota2_gain_db, ota2_gbw_hz, ota2_xmax_v;
  real tbus_s, tcmp_s, thr0_v, thr1_v, thr2_v, thr3_v, thr4_v, thr5_v, thr6_v, thr7_v;
  real pvdd_v, rpk_pvdd_ohm, rpk_pvss_ohm, tdel_s, tdead_s, ron_hs_ohm, ron_ls_ohm, vdiode_v;
  real lf_h, rl_ohm, cf_f, rload_ohm;
  real step_s;

  // solver state
  real  t0 = 0.0, t1 = 0.0;    // the step being closed, s
  real  vin = 0.0;             // input pins VINP - VINN, V
  real  a1 = 1.0, a2 = 1.0;    // OTA gains, V/V
  real  x1_avg, vs1, vs2, vload_was;
  real  i_l;                   // filter current out of OUTP, A
  real  now_ns;
  logic ph_bridge = 1'b0, ph_int1 = 1'b0, ph_int2 = 1'b0, ph_quant = 1'b0;
  longint k;

  // ---- signal path ---------------------------------------------------------------------------

  // INT1: -Vin through Rin, +Vbr through Rfb1 (OUTN to SP1, the crossed pair), +X2 through the
  // resonator; dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1) - gres X2/C1 for an ideal OTA
  integrator u_int1 (
      .step(ph_int1), .h(step_s), .rst(rst),
      .u1(-vin), .g1(1.0 / rin_ohm), .u2(outp - outn), .g2(1.0 / rfb1_ohm), .u3(x2), .g3(gres_s),
      .gcm(0.0), .c(c1_f), .a0(a1), .gbw(ota1_gbw_hz), .xmax(ota1_xmax_v),
      .x(x1), .x_avg(x1_avg), .vs(vs1));

  // INT2: -X1 through R12, -Vin through Rff, +Vbr through Rfb2 (crossed);
  // dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2) for an ideal OTA
  integrator u_int2 (
      .step(ph_int2), .h(step_s), .rst(rst),
      .u1(-x1_avg), .g1(1.0 / r12_ohm), .u2(-vin), .g2(1.0 / rff_ohm), .u3(outp - outn), .g3(1.0 / rfb2_ohm),
      .gcm(1.0 / rcm2_ohm), .c(c2_f), .a0(a2), .gbw(ota2_gbw_hz), .xmax(ota2_xmax_v),
      .x(x2), .x_avg(), .vs(vs2));

  // quantizer: X2 through the bus lag, sampled tcmp after the strobe edge
  quantizer u_quant (
      .step(ph_quant), .t0(t0), .t1(t1), .x2(x2), .clkc(clkc), .tbus(tbus_s), .tcmp(tcmp_s),
      .thr0(thr0_v), .thr1(thr1_v), .thr2(thr2_v), .thr3(thr3_v),
      .thr4(thr4_v), .thr5(thr5_v), .thr6(thr6_v), .thr7(thr7_v),
      .d(d), .code(code), .xbus());

  // PWM logic: the RTL itself
  pwm_gen u_pwm (.clk(clk), .en(en), .d(d), .clkc(clkc), .pwm_p(pwm_p), .pwm_n(pwm_n), .rst(rst));

  // H-bridge: two half bridges on the chip's PVDD and PVSS
  bridge u_bridge (
      .step(ph_bridge), .t0(t0), .t1(t1), .pwm_p(pwm_p), .pwm_n(pwm_n), .i_l(i_l),
      .pvdd(pvdd_v), .rpk_pvdd(rpk_pvdd_ohm), .rpk_pvss(rpk_pvss_ohm), .tdel(tdel_s), .tdead(tdead_s),
      .ron_hs(ron_hs_ohm), .ron_ls(ron_ls_ohm), .vdiode(vdiode_v),
      .outp(outp), .outn(outn), .ipvdd(ipvdd));

  // LC filter and load
  lc_filter u_filter (
      .step(ph_int1), .h(step_s), .vbr(outp - outn), .lf(lf_h), .rl(rl_ohm), .cf(cf_f), .rload(rload_ohm),
      .i_l(i_l), .vload(vload));

  // ---- solver --------------------------------------------------------------------------------
  // Fixed steps. One fs after each step's end (the logic at that instant has settled), the blocks
  // close the step in the order of the signal path, one fs apart: the bridge (node means from its
  // drive edges and the filter current at the step's start), then the filter and INT1, INT2 (with
  // X1's mean over the step), the quantizer.
  initial begin : solver
    read_params();
    a1 = 10.0 ** (ota1_gain_db / 20.0);
    a2 = 10.0 ** (ota2_gain_db / 20.0);
    t_step = 0.0;
    vbr_int = 0.0;
    vload_int = 0.0;
    step_done = 1'b0;
    k = 0;
    forever begin
      t0 = k * step_s;
      t1 = (k + 1) * step_s;
      now_ns = $realtime;  // read alone: Verilator 5.046 truncates it inside a product
      #(t1 * 1.0e9 - now_ns + 1.0e-6);
      // input pins: Vin = Vsrc - rs (iP - iN), iP - iN = (Vin + vs1)/Rin + (Vin + vs2)/Rff, with each
      // half circuit's summing node vs (SN - SP) of the last step
      vin = ((vinp - vinn) - rs_ohm * (vs1 / rin_ohm + vs2 / rff_ohm))
            / (1.0 + rs_ohm / rin_ohm + rs_ohm / rff_ohm);
      vload_was = vload;
      ph_bridge = ~ph_bridge;
      #(1.0e-6) ph_int1 = ~ph_int1;
      #(1.0e-6) ph_int2 = ~ph_int2;
      #(1.0e-6) ph_quant = ~ph_quant;
      #(1.0e-6);
      vbr_int = vbr_int + (outp - outn) * step_s;
      vload_int = vload_int + 0.5 * (vload_was + vload) * step_s;
      t_step = t1;
      k = k + 1;
      step_done = ~step_done;
    end
  end

  // ---- parameter file ------------------------------------------------------------------------
  localparam int NMAX = 128;
  string pkey [0:NMAX-1];
  real   pval [0:NMAX-1];
  bit    pused [0:NMAX-1];
  int    np = 0;
  string pfile;

  function automatic bit blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string trim(input string s);
    int a, b;
    a = 0;
    b = s.len() - 1;
    while (a <= b && blank(s[a])) a = a + 1;
    while (b >= a && blank(s[b])) b = b - 1;
    if (b < a) return "";
    return s.substr(a, b);
  endfunction

  function automatic bit digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-]digits[.digits][(e|E)[+-]digits], nothing else
  function automatic bit is_number(input string s);
    int i, n, m;
    i = 0;
    n = s.len();
    m = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i = i + 1;
    while (i < n && digit(s[i])) begin i = i + 1; m = m + 1; end
    if (i < n && s[i] == ".") begin
      i = i + 1;
      while (i < n && digit(s[i])) begin i = i + 1; m = m + 1; end
    end
    if (m == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i = i + 1;
      if (i < n && (s[i] == "+" || s[i] == "-")) i = i + 1;
      m = 0;
      while (i < n && digit(s[i])) begin i = i + 1; m = m + 1; end
      if (m == 0) return 1'b0;
    end
    return i == n;
  endfunction

  task automatic load_file();
    int fd, lineno, eq, j, r;
    string line, body, key, val;
    real v;
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "classd_model: no +params=FILE");
    fd = $fopen(pfile, "r");
    if (fd == 0) $fatal(1, "classd_model: cannot open %s", pfile);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno = lineno + 1;
      // comment, blank line
      body = line;
      for (j = 0; j < line.len(); j = j + 1)
        if (line[j] == "#") begin
          if (j == 0) body = "";
          else body = line.substr(0, j - 1);
          break;
        end
      body = trim(body);
      if (body.len() == 0) continue;
      // key = value
      eq = -1;
      for (j = 0; j < body.len(); j = j + 1)
        if (body[j] == "=") begin
          eq = j;
          break;
        end
      if (eq <= 0) $fatal(1, "%s:%0d: not 'key = value': %s", pfile, lineno, body);
      key = trim(body.substr(0, eq - 1));
      if (eq == body.len() - 1) val = "";
      else val = trim(body.substr(eq + 1, body.len() - 1));
      if (val.len() == 0) $fatal(1, "%s:%0d: key %s has no value", pfile, lineno, key);
      if (!is_number(val)) $fatal(1, "%s:%0d: %s = %s is not a number", pfile, lineno, key, val);
      r = $sscanf(val, "%f", v);
      if (r != 1) $fatal(1, "%s:%0d: %s = %s is not a number", pfile, lineno, key, val);
      for (j = 0; j < np; j = j + 1)
        if (pkey[j] == key) $fatal(1, "%s:%0d: key %s given twice", pfile, lineno, key);
      if (np == NMAX) $fatal(1, "%s: more than %0d keys", pfile, NMAX);
      pkey[np] = key;
      pval[np] = v;
      pused[np] = 1'b0;
      np = np + 1;
    end
    $fclose(fd);
  endtask

  // value of a required key, within [lo, hi]
  function automatic real get(input string key, input real lo, input real hi);
    int j;
    for (j = 0; j < np; j = j + 1)
      if (pkey[j] == key) begin
        pused[j] = 1'b1;
        if (!(pval[j] >= lo && pval[j] <= hi))
          $fatal(1, "%s: %s = %g is outside %g .. %g", pfile, key, pval[j], lo, hi);
        return pval[j];
      end
    $fatal(1, "%s: key %s missing", pfile, key);
    return 0.0;
  endfunction

  task automatic read_params();
    int j;
    load_file();
    rs_ohm       = get("rs_ohm", 0.0, 1.0e3);
    rin_ohm      = get("rin_ohm", 1.0, 1.0e9);
    rfb1_ohm     = get("rfb1_ohm", 1.0, 1.0e9);
    c1_f         = get("c1_f", 1.0e-15, 1.0e-6);
    gres_s       = get("gres_s", 0.0, 1.0);
    ota1_gain_db = get("ota1_gain_db", 0.0, 300.0);
    ota1_gbw_hz  = get("ota1_gbw_hz", 1.0e3, 1.0e15);
    ota1_xmax_v  = get("ota1_xmax_v", 0.0, 1.0e3);
    r12_ohm      = get("r12_ohm", 1.0, 1.0e9);
    rff_ohm      = get("rff_ohm", 1.0, 1.0e9);
    rfb2_ohm     = get("rfb2_ohm", 1.0, 1.0e9);
    rcm2_ohm     = get("rcm2_ohm", 1.0, 1.0e30);
    c2_f         = get("c2_f", 1.0e-15, 1.0e-6);
    ota2_gain_db = get("ota2_gain_db", 0.0, 300.0);
    ota2_gbw_hz  = get("ota2_gbw_hz", 1.0e3, 1.0e15);
    ota2_xmax_v  = get("ota2_xmax_v", 0.0, 1.0e3);
    tbus_s       = get("tbus_s", 0.0, 1.0e-6);
    tcmp_s       = get("tcmp_s", 0.0, 1.0e-6);
    thr0_v       = get("thr0_v", -10.0, 10.0);
    thr1_v       = get("thr1_v", -10.0, 10.0);
    thr2_v       = get("thr2_v", -10.0, 10.0);
    thr3_v       = get("thr3_v", -10.0, 10.0);
    thr4_v       = get("thr4_v", -10.0, 10.0);
    thr5_v       = get("thr5_v", -10.0, 10.0);
    thr6_v       = get("thr6_v", -10.0, 10.0);
    thr7_v       = get("thr7_v", -10.0, 10.0);
    pvdd_v       = get("pvdd_v", 0.0, 100.0);
    rpk_pvdd_ohm = get("rpk_pvdd_ohm", 0.0, 100.0);
    rpk_pvss_ohm = get("rpk_pvss_ohm", 0.0, 100.0);
    // the half bridge keeps its last 8 drive edges: tdel + tdead within 6 slots
    tdel_s       = get("tdel_s", 0.0, 100.0e-9);
    tdead_s      = get("tdead_s", 0.0, 50.0e-9);
    ron_hs_ohm   = get("ron_hs_ohm", 0.0, 1.0e3);
    ron_ls_ohm   = get("ron_ls_ohm", 0.0, 1.0e3);
    vdiode_v     = get("vdiode_v", 0.0, 10.0);
    lf_h         = get("lf_h", 1.0e-12, 1.0);
    rl_ohm       = get("rl_ohm", 0.0, 1.0e6);
    cf_f         = get("cf_f", 1.0e-15, 1.0);
    rload_ohm    = get("rload_ohm", 1.0e-3, 1.0e12);
    step_s       = get("step_s", 1.0e-12, 3.90625e-9);
    for (j = 0; j < np; j = j + 1)
      if (!pused[j]) $fatal(1, "%s: unknown key %s", pfile, pkey[j]);
  endtask

endmodule

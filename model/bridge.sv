// H-bridge on one chip rail
`timescale 1ns/1fs
module bridge (
  input  logic step,      // solver phase: the step [t0, t1] has ended
  input  real  t0,        // step start, s
  input  real  t1,        // step end, s
  input  logic pwm_p,     // leg drives
  input  logic pwm_n,
  input  real  i_l,       // filter current out of OUTP (into OUTN) at t0, A
  input  real  pvdd,      // board PVDD, V
  input  real  rpk_pvdd,  // package, PVDD, ohm
  input  real  rpk_pvss,  // package, PVSS, ohm
  input  real  tdel,      // half bridge: drive edge to switch off, s
  input  real  tdead,     // half bridge: dead time, s
  input  real  ron_hs,    // half bridge: high side, ohm
  input  real  ron_ls,    // half bridge: low side, ohm
  input  real  vdiode,    // half bridge: body diode, V
  output real  outp,      // node means over the step, V
  output real  outn,
  output real  ipvdd      // PVDD current's mean over the step, A
);

  half_bridge u_p (.pwm(pwm_p), .tdel(tdel), .tdead(tdead), .ron_hs(ron_hs), .ron_ls(ron_ls), .vdiode(vdiode));
  half_bridge u_n (.pwm(pwm_n), .tdel(tdel), .tdead(tdead), .ron_hs(ron_hs), .ron_ls(ron_ls), .vdiode(vdiode));

  real t, tn, tm, i_p, i_n, idd, iss, vdd, vss, sum_p, sum_n, sum_dd;
  int sp, sn;

  initial begin
    outp = 0.0;
    outn = 0.0;
    ipvdd = 0.0;
  end

  // each node's mean over the step, piece by piece between the legs' switch events
  always @(step) begin
    i_p = i_l;
    i_n = -i_l;
    sum_p = 0.0;
    sum_n = 0.0;
    sum_dd = 0.0;
    t = t0;
    while (t < t1) begin
      tn = u_p.next_change(t);
      if (u_n.next_change(t) < tn) tn = u_n.next_change(t);
      if (t1 < tn) tn = t1;
      tm = 0.5 * (t + tn);
      sp = u_p.state_at(tm);
      sn = u_n.state_at(tm);
      // chip rails: each package resistor carries the currents of the legs on its rail
      idd = (u_p.on_pvdd(sp, i_p) ? i_p : 0.0) + (u_n.on_pvdd(sn, i_n) ? i_n : 0.0);
      iss = (u_p.on_pvdd(sp, i_p) ? 0.0 : i_p) + (u_n.on_pvdd(sn, i_n) ? 0.0 : i_n);
      vdd = pvdd - rpk_pvdd * idd;
      vss = -rpk_pvss * iss;
      sum_p = sum_p + (tn - t) * u_p.node_v(sp, i_p, vdd, vss);
      sum_n = sum_n + (tn - t) * u_n.node_v(sn, i_n, vdd, vss);
      sum_dd = sum_dd + (tn - t) * idd;
      t = tn;
    end
    outp = sum_p / (t1 - t0);
    outn = sum_n / (t1 - t0);
    ipvdd = sum_dd / (t1 - t0);
  end

endmodule

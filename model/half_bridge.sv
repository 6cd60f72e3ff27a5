// half bridge
`timescale 1ns/1fs
module half_bridge (
  input logic pwm,     // drive, 1 = high side on
  input real  tdel,    // drive edge to the conducting switch off, s
  input real  tdead,   // both switches off, then the other on, s
  input real  ron_hs,  // high-side switch, ohm
  input real  ron_ls,  // low-side switch, ohm
  input real  vdiode   // body diode drop, V
);

  localparam int LS = 0, HS = 1, DEAD = 2;
  localparam int DEPTH = 8;  // drive edges kept: 8 edges span >= 7 slots, beyond tdel + tdead

  // drive edges, times in s
  real  te [0:DEPTH-1];
  logic le [0:DEPTH-1];
  int   ne = 0;
  logic lvl = 1'b0;
  real  now_ns;

  // $realtime read alone: Verilator 5.046 truncates it to whole units inside a product
  always @(pwm)
    if ((pwm === 1'b1) != lvl) begin
      lvl = (pwm === 1'b1);
      now_ns = $realtime;
      te[ne % DEPTH] = now_ns * 1.0e-9;
      le[ne % DEPTH] = lvl;
      ne = ne + 1;
    end

  // switch state at t: the latest edge that has acted, dead for tdead after it
  function automatic int state_at(input real t);
    int k, j;
    for (k = ne - 1; k >= 0 && k > ne - 1 - DEPTH; k = k - 1) begin
      j = k % DEPTH;
      if (te[j] + tdel <= t) begin
        if (t < te[j] + tdel + tdead) return DEAD;
        return le[j] ? HS : LS;
      end
    end
    // before every kept edge: the level before the oldest
    if (ne > DEPTH) return le[ne % DEPTH] ? LS : HS;
    return LS;
  endfunction

  // first change of state after t, s (1 s when none is pending)
  function automatic real next_change(input real t);
    real tn, ta, tb;
    int k, j;
    tn = 1.0;
    for (k = ne - 1; k >= 0 && k > ne - 1 - DEPTH; k = k - 1) begin
      j = k % DEPTH;
      ta = te[j] + tdel;
      tb = ta + tdead;
      if (ta > t && ta < tn) tn = ta;
      if (tb > t && tb < tn) tn = tb;
    end
    return tn;
  endfunction

  // node connected to the chip's PVDD: high side on, or its body diode with the current entering
  function automatic logic on_pvdd(input int s, input real i);
    return (s == HS) || (s == DEAD && i <= 0.0);
  endfunction

  // node voltage in state s, i leaving the node into the inductor, chip rails vdd and vss
  function automatic real node_v(input int s, input real i, input real vdd, input real vss);
    if (s == HS) return vdd - ron_hs * i;
    if (s == LS) return vss - ron_ls * i;
    // dead time: a body diode carries the inductor current
    if (i > 0.0) return vss - vdiode;
    return vdd + vdiode;
  endfunction

endmodule

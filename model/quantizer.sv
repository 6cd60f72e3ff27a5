// 9-level flash quantizer
`timescale 1ns/1fs
module quantizer (
  input  logic       step,   // solver phase: the step [t0, t1] has ended
  input  real        t0,     // s
  input  real        t1,     // s
  input  real        x2,     // INT2 output at t1, V differential
  input  logic       clkc,   // strobe, decisions on the bus at its rising edge plus tcmp
  input  real        tbus,   // input bus: first-order lag, s
  input  real        tcmp,   // strobe edge to the instant the comparators sample, s
  input  real        thr0,   // comparator i trips at thr_i (tap pair times PVDD plus its offset), V differential
  input  real        thr1,
  input  real        thr2,
  input  real        thr3,
  input  real        thr4,
  input  real        thr5,
  input  real        thr6,
  input  real        thr7,
  output logic [7:0] d,      // thermometer, d[i] = bus above thr_i, held between strobes
  output logic [3:0] code,   // ones of d
  output real        xbus    // bus at t1, V differential
);

  // bus: tbus dxbus/dt = x2 - xbus, with x2 a line over the step (from x2a to x2):
  //   xbus(t0 + s) = x2a + k s - k tbus + (xbus(t0) - x2a + k tbus) exp(-s / tbus)

  real  x2a = 0.0;           // x2 at t0
  real  t_strobe = 0.0;
  logic pending = 1'b0;
  real  k, s, xd, now_ns;

  initial begin
    d = 8'b0;
    code = 4'd0;
    xbus = 0.0;
  end

  // $realtime read alone: Verilator 5.046 truncates it to whole units inside a product
  always @(posedge clkc) begin
    now_ns = $realtime;
    t_strobe = now_ns * 1.0e-9;
    pending = 1'b1;
  end

  function automatic real bus_at(input real s_, input real xb0, input real xa, input real slope);
    if (tbus <= 0.0) return xa + slope * s_;
    return xa + slope * (s_ - tbus) + (xb0 - xa + slope * tbus) * $exp(-s_ / tbus);
  endfunction

  always @(step) begin
    k = (x2 - x2a) / (t1 - t0);
    // decision: bus at the strobe plus tcmp against each comparator's trip point
    if (pending && t_strobe + tcmp <= t1) begin
      s = t_strobe + tcmp - t0;
      if (s < 0.0) s = 0.0;
      xd = bus_at(s, xbus, x2a, k);
      d = {xd > thr7, xd > thr6, xd > thr5, xd > thr4, xd > thr3, xd > thr2, xd > thr1, xd > thr0};
      code = {3'b0, d[0]} + {3'b0, d[1]} + {3'b0, d[2]} + {3'b0, d[3]}
           + {3'b0, d[4]} + {3'b0, d[5]} + {3'b0, d[6]} + {3'b0, d[7]};
      pending = 1'b0;
    end
    xbus = bus_at(t1 - t0, xbus, x2a, k);
    x2a = x2;
  end

endmodule

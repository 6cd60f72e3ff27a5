// PWM logic checker
module pwm_check #(
    parameter int  STROBE_SLOT = 7,
    parameter real SLOT_NS     = 31.25
) (
    input logic       clk,
    input logic       en,
    input logic [7:0] d,
    input logic       clkc,
    input logic       pwm_p,
    input logic       pwm_n,
    input logic       rst
);

  timeunit 1ns;
  timeprecision 1ps;

  int failures = 0;
  int samples_checked = 0;
  int fires = 0;
  int verbose = 0;

  task automatic fail(input string what);
    failures++;
    if (verbose || failures <= 20) $display("logic check FAILED at %0.3f ns: %s", $realtime, what);
  endtask

  function automatic int ones(input logic [7:0] t);
    int n = 0;
    for (int i = 0; i < 8; i++) n += int'(t[i]);
    return n;
  endfunction

  // strobe phase: rises at a falling clock edge, one slot high, 8 slots apart
  realtime t_rise = -1.0, t_fall_c;
  always @(posedge clkc) begin
    if (clk !== 1'b0) fail("strobe rose away from a falling clock edge");
    if (t_rise >= 0 && $realtime - t_rise != 8 * SLOT_NS && en === 1'b1)
      fail($sformatf("strobe period %0.3f ns, 8 slots expected", $realtime - t_rise));
    t_rise = $realtime;
  end
  always @(negedge clkc) begin
    if (en === 1'b1 && $realtime - t_rise != SLOT_NS)
      fail($sformatf("strobe high %0.3f ns, one slot expected", $realtime - t_rise));
  end

  // sample framing: the capture edge is the (8 - STROBE_SLOT)-th rising edge after the strobe
  int  to_capture = -1;  // rising edges left to the capture edge
  int  slot = -1;        // slot of the sample in progress, -1 before the first capture
  int  code;             // the code captured at this sample's start
  int  width;
  bit  level [8];
  bit  switching, seen_switching, first_order_even, order_even;
  bit  rst_at [8];
  int  off_samples_rst_low;  // samples with the bridge off and the resets open, since en rose
  bit  rst_high_seen;

  always @(posedge clkc) if (en === 1'b1) to_capture = 8 - STROBE_SLOT;

  // each slot's levels, read in the middle of the slot
  always @(negedge clk) begin
    if (en === 1'b1 && slot >= 0) begin
      level[slot] = pwm_p;
      rst_at[slot] = rst;
      if (pwm_p === 1'bx || pwm_n === 1'bx || rst === 1'bx) fail("an output is unknown while enabled");
      if ((pwm_p | pwm_n) === 1'b1) switching = 1;
      if (switching && pwm_n !== ~pwm_p) fail($sformatf("slot %0d: pwm_n is not the complement of pwm_p", slot));
      if (!switching && (pwm_p !== 1'b0 || pwm_n !== 1'b0)) fail("bridge on before switching");
    end
  end

  task automatic end_of_sample();
    int first, last;
    width = 0;
    first = 8;
    last  = -1;
    for (int s = 0; s < 8; s++)
      if (level[s]) begin
        width++;
        if (s < first) first = s;
        last = s;
      end
    if (switching) begin
      if (!seen_switching) begin
        // start-up order: resets released one sample before switching, closed before that
        if (off_samples_rst_low != 1) fail($sformatf("%0d samples with the resets open before switching, 1 expected", off_samples_rst_low));
        if (!rst_high_seen) fail("switching started without the resets closed first");
        order_even = 1;
      end
      seen_switching = 1;
      samples_checked++;
      for (int s = 0; s < 8; s++) if (rst_at[s] !== 1'b0 && fires == 0) fail("resets closed while switching, no overload");
      if (width != code) fail($sformatf("pulse of %0d slots for code %0d", width, code));
      else if (width > 0 && width < 8) begin
        if (order_even && !(first == 0 && last == width - 1)) fail($sformatf("code %0d: even sample not ones first (slots %0d..%0d)", code, first, last));
        if (!order_even && !(first == 8 - width && last == 7)) fail($sformatf("code %0d: odd sample not ones last (slots %0d..%0d)", code, first, last));
      end
      order_even = !order_even;
    end else if (seen_switching) begin
      fail("switching stopped while enabled");
    end else begin
      if (width != 0) fail("bridge on before switching");
      if (rst_at[0] === 1'b0 && rst_at[7] === 1'b0) off_samples_rst_low++;
    end
  endtask

  always @(posedge clk) begin
    if (en !== 1'b1) begin
      slot = -1;
      to_capture = -1;
    end else begin
      if (slot >= 0) slot++;
      if (to_capture > 0) begin
        to_capture--;
        if (to_capture == 0) begin
          if (slot == 8) end_of_sample();
          else if (slot >= 0) fail($sformatf("capture edge at slot %0d of the sample", slot));
          else if (rst === 1'b1) rst_high_seen = 1;  // the free sample before the first capture
          code = ones(d);
          slot = 0;
          switching = 0;
        end
      end
      if (slot > 7) begin
        fail("no strobe in the sample");
        slot = -1;
      end
    end
  end

  // en low: both bridge nodes low and the resets closed at once (checked a picosecond later)
  always @(negedge en) begin
    #0.001;
    if (pwm_p !== 1'b0 || pwm_n !== 1'b0) fail("en low: a bridge node not cleared at once");
    if (rst !== 1'b1) fail("en low: resets not closed at once");
    if (clkc !== 1'b0) fail("en low: strobe not cleared at once");
  end
  always @(posedge en) begin
    t_rise = -1.0;
    seen_switching = 0;
    off_samples_rst_low = 0;
    rst_high_seen = 0;
  end

  // overload: each closing of the resets while switching lasts one sample
  realtime t_ovl;
  always @(posedge rst) if (en === 1'b1 && seen_switching) begin
    fires++;
    t_ovl = $realtime;
  end
  always @(negedge rst) if (en === 1'b1 && seen_switching && $realtime - t_ovl != 8 * SLOT_NS)
    fail($sformatf("overload reset held %0.3f ns, one sample expected", $realtime - t_ovl));

endmodule

// pwm_gen: the PWM logic of the squarewave-driver class-D channel.
//
// Hybrid 9-level delta-sigma to double-sided PWM: each 4 MHz sample (8 slots of the 32 MHz clock)
// turns the quantizer's thermometer code d[7:0] into one pulse of k = (number of ones in d) slots,
// 0..8. Even samples send the ones first (slots 0..k-1 high), odd samples last (slots 8-k..7 high),
// so adjacent pulses merge and the carrier sits at 2 MHz. pwm_n is the complement of pwm_p while the
// bridge switches, so the bridge's common mode stays at PVDD/2.
//
// The comparator strobe clkc rises at the falling clock edge in the middle of slot STROBE_SLOT (7.5
// slots into the sample with the default) and falls half a slot into the next sample; the comparators
// decide on its rising edge and hold. The strobe phase comes from the sampled-data loop model, which
// puts it as late as the comparators allow, since the DS-PWM carrier ripple that X2 carries at the
// strobe grows with the time from the strobe to the centre of the merged pulses. The code is taken at
// the rising clock edge that starts slot 0 of the next sample, half a slot after the strobe, and the
// output flops take that sample's first slot at the same edge.
//
// en low clears pwm_p and pwm_n asynchronously (both bridge nodes at PVSS, with or without a clock)
// and sets rst, which closes the integrator resets. en's release passes two synchronising flops;
// the slot counter then starts at a sample boundary, rst opens one sample later, and switching
// starts at the boundary after that, with a code that the comparators took during the free sample.
module pwm_gen #(
    parameter int STROBE_SLOT = 7  // strobe at the falling edge in this slot (model/loop_design.py)
) (
    input  logic       clk,    // 32 MHz slot clock
    input  logic       en,     // enable, asynchronous, active high
    input  logic [7:0] d,      // thermometer code from the comparators, d[i] = X2 above threshold i
    output logic       clkc,   // comparator strobe, 4 MHz
    output logic       pwm_p,  // bridge leg P drive
    output logic       pwm_n,  // bridge leg N drive
    output logic       rst     // integrator resets, high = closed
);

  // Two flops synchronise en's release to clk; its assertion (low) acts at once.
  logic en_meta, en_sync;
  always_ff @(posedge clk or negedge en)
    if (!en) {en_sync, en_meta} <= 2'b00;
    else {en_sync, en_meta} <= {en_meta, 1'b1};

  // Slot counter and sample parity; held at slot 0 of an even sample until en_sync rises.
  logic [2:0] slot;
  logic       odd;
  logic       last_slot;
  assign last_slot = (slot == 3'd7);
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      slot <= 3'd0;
      odd  <= 1'b0;
    end else if (en_sync) begin
      slot <= slot + 3'd1;
      if (last_slot) odd <= ~odd;
    end

  // Start-up phase: 0 resets closed, 1 resets open but the bridge still low, 2 switching.
  // Each step happens at a sample boundary.
  logic [1:0] phase;
  always_ff @(posedge clk or negedge en)
    if (!en) phase <= 2'd0;
    else if (en_sync && last_slot && phase != 2'd2) phase <= phase + 2'd1;

  assign rst = (phase == 2'd0);

  // Comparator strobe: a falling-edge flop, high from the middle of slot STROBE_SLOT to the middle of
  // the next slot of every running sample.
  always_ff @(negedge clk or negedge en)
    if (!en) clkc <= 1'b0;
    else clkc <= en_sync && (slot == 3'(STROBE_SLOT));

  // Thermometer to count: the number of ones, so a bubble costs one LSB and never a wrong MSB.
  function automatic logic [3:0] ones(input logic [7:0] t);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, t[i]};
  endfunction

  // The code of the running sample, taken at the edge that starts its slot 0.
  logic [3:0] code;
  always_ff @(posedge clk or negedge en)
    if (!en) code <= 4'd0;
    else if (en_sync && last_slot) code <= ones(d);

  // The level of slot s in a sample of parity p with code k: ones first on even samples,
  // ones last on odd ones.
  function automatic logic level(input logic [2:0] s, input logic p, input logic [3:0] k);
    level = p ? ({1'b0, s} >= 4'd8 - k) : ({1'b0, s} < k);
  endfunction

  // Output flops: they take the level of the slot that the coming edge starts.
  logic [2:0] next_slot;
  logic       next_odd;
  logic [3:0] next_code;
  logic       next_run;
  assign next_slot = slot + 3'd1;
  assign next_odd  = last_slot ? ~odd : odd;
  assign next_code = last_slot ? ones(d) : code;
  assign next_run  = (phase == 2'd2) || (phase == 2'd1 && last_slot);

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      pwm_p <= 1'b0;
      pwm_n <= 1'b0;
    end else if (en_sync && next_run) begin
      pwm_p <= level(next_slot, next_odd, next_code);
      pwm_n <= ~level(next_slot, next_odd, next_code);
    end else begin
      pwm_p <= 1'b0;
      pwm_n <= 1'b0;
    end

endmodule

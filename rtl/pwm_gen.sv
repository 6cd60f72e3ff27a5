// PWM logic: 9-level code to double-sided PWM
module pwm_gen #(
    parameter int STROBE_SLOT = 7,  // strobe at the falling edge in this slot (model/loop_design.py)
    parameter int OVL_RUN     = 40000  // twice the longest run of codes 0 or 8 at full scale, 20 Hz, PVDD 3.0 V (doc/datasheet.md)
) (
    input  logic       clk,    // 32 MHz slot clock
    input  logic       en,     // enable, asynchronous, active high
    input  logic [7:0] d,      // thermometer code, d[i] = X2 above threshold i
    output logic       clkc,   // comparator strobe, 4 MHz
    output logic       pwm_p,  // bridge leg P drive
    output logic       pwm_n,  // bridge leg N drive
    output logic       rst     // integrator resets, high = closed
);

  // en release: two synchronising flops; en low acts at once
  logic en_meta, en_sync;
  always_ff @(posedge clk or negedge en)
    if (!en) {en_sync, en_meta} <= 2'b00;
    else {en_sync, en_meta} <= {en_meta, 1'b1};

  // slot counter and sample parity, held at slot 0 of an even sample until en_sync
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

  // start-up: 0 resets closed, 1 resets open and bridge low, 2 switching; steps at sample boundaries
  logic [1:0] phase, phase_d;
  assign phase_d = (en_sync && last_slot && phase != 2'd2) ? phase + 2'd1 : phase;
  always_ff @(posedge clk or negedge en)
    if (!en) phase <= 2'd0;
    else phase <= phase_d;

  // comparator strobe: falling-edge flop, middle of slot STROBE_SLOT to middle of the next
  always_ff @(negedge clk or negedge en)
    if (!en) clkc <= 1'b0;
    else clkc <= en_sync && (slot == 3'(STROBE_SLOT));

  // code capture: d registered at the edge that starts slot 0 (finding S)
  logic [7:0] d_reg;
  logic       capture;
  assign capture = en_sync && last_slot;
  always_ff @(posedge clk or negedge en)
    if (!en) d_reg <= 8'd0;
    else if (capture) d_reg <= d;

  // count of the registered code; a bubble costs one LSB, never a wrong MSB
  function automatic logic [3:0] ones(input logic [7:0] t);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, t[i]};
  endfunction
  logic [3:0] code;
  assign code = ones(d_reg);

  // slot level: ones first on even samples, last on odd ones
  function automatic logic level(input logic [2:0] s, input logic p, input logic [3:0] k);
    level = p ? ({1'b0, s} >= 4'd8 - k) : ({1'b0, s} < k);
  endfunction

  // slot 0 from one gate of the raw bits: any set on even samples (k >= 1), all set on odd (k = 8)
  logic next_odd, slot0_level, next_level;
  assign next_odd    = last_slot ? ~odd : odd;
  assign slot0_level = next_odd ? (&d) : (|d);
  assign next_level  = last_slot ? slot0_level : level(slot + 3'd1, odd, code);

  // switching from phase 2, or from the boundary that ends phase 1
  logic next_run;
  assign next_run = (phase == 2'd2) || (phase == 2'd1 && last_slot);

  // output flops take the level of the slot that the coming edge starts
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      pwm_p <= 1'b0;
      pwm_n <= 1'b0;
    end else if (en_sync && next_run) begin
      pwm_p <= next_level;
      pwm_n <= ~next_level;
    end else begin
      pwm_p <= 1'b0;
      pwm_n <= 1'b0;
    end

  // overload: a run of codes 0 or 8 closes the resets for one sample (finding I)
  logic ovl_d;
  overload #(.RUN(OVL_RUN)) u_ovl (
      .clk   (clk),
      .en    (en),
      .tick  (en_sync && slot == 3'd0 && phase == 2'd2),  // a slot after capture: the registered count
      .code  (code),
      .fire_d(ovl_d)
  );

  // integrator resets from a flop: closed in phase 0 and while the detector fires; set by en low
  always_ff @(posedge clk or negedge en)
    if (!en) rst <= 1'b1;
    else rst <= (phase_d == 2'd0) || ovl_d;

endmodule

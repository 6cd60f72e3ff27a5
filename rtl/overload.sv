// overload detector
module overload #(
    parameter int RUN = 40000  // samples of code 0 or 8 in a row that fire it
) (
    input  logic       clk,
    input  logic       en,
    input  logic       tick,    // once a sample, with the registered code
    input  logic [3:0] code,    // this sample's code
    output logic       fire_d   // the resets' closing for one sample, as it will be after this edge
);

  // run of extreme codes
  localparam int W = $clog2(RUN + 1);
  logic [W-1:0] run;
  logic         extreme;
  logic         fire;       // closing now
  assign extreme = (code == 4'd0) || (code == 4'd8);

  logic         full;
  assign full   = extreme && !fire && (run == W'(RUN - 1));
  assign fire_d = tick ? full : fire;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      run  <= '0;
      fire <= 1'b0;
    end else begin
      fire <= fire_d;
      if (tick) run <= (fire || !extreme || full) ? '0 : run + 1'b1;
    end

endmodule

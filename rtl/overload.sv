// overload detector
module overload #(
    parameter int RUN = 40000  // samples of code 0 or 8 in a row that fire it
) (
    input  logic       clk,
    input  logic       en,
    input  logic       tick,    // capture edge: a new code this edge
    input  logic [3:0] code,    // the new code
    output logic       fire     // high for one sample: integrator resets closed
);

  // run of extreme codes
  localparam int W = $clog2(RUN + 1);
  logic [W-1:0] run;
  logic         extreme;
  assign extreme = (code == 4'd0) || (code == 4'd8);

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      run  <= '0;
      fire <= 1'b0;
    end else if (tick) begin
      if (fire || !extreme) begin
        run  <= '0;
        fire <= 1'b0;
      end else if (run == W'(RUN - 1)) begin
        run  <= '0;
        fire <= 1'b1;
      end else begin
        run  <= run + 1'b1;
      end
    end

endmodule

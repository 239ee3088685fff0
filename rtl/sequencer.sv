module sequencer #(
    parameter int RESET_PERIODS = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic reset,
    output logic run
);

  logic [2:0] sync;
  logic       counting;
  logic [$clog2(RESET_PERIODS)-1:0] count;

  // start is asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= '0;
    else sync <= {sync[1:0], start};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting <= 1'b0;
      count    <= '0;
      run      <= 1'b0;
    end else if (sync[1] && !sync[2]) begin
      counting <= 1'b1;
      count    <= '0;
      run      <= 1'b0;
    end else if (counting) begin
      count <= count + 1'b1;
      if (count == RESET_PERIODS - 1) begin
        counting <= 1'b0;
        run      <= 1'b1;
      end
    end
  end

  assign reset = !run;

endmodule

module sequencer #(
    parameter int RESET_PERIODS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       loaded,
    input  logic       va_high,
    input  logic       va_low,
    input  logic       vb_high,
    input  logic       vb_low,
    input  logic [3:0] f0,
    output logic       load_seen,
    output logic       reset,
    output logic       run
);

  logic       started;
  logic       started_clear_n;
  logic [2:0] start_sync;
  logic [2:0] load_sync;
  logic       opposite_rails;
  logic [1:0] latched_sync;
  logic       start_event;
  logic       load_event;
  logic       latched;
  logic       counting;
  logic [8:0] count;

  // start's rising edge sets started, so a pulse shorter than a clk period is still seen
  assign started_clear_n = rst_n && !start_sync[1];
  always_ff @(posedge start or negedge started_clear_n) begin
    if (!started_clear_n) started <= 1'b0;
    else started <= 1'b1;
  end

  // vA and vB at opposite rails. The signature is formed ahead of its synchroniser, which saves six
  // flops, since a glitch on it lasts less than a clk period and the trip needs it for 33 or more.
  assign opposite_rails = (va_high && vb_low) || (va_low && vb_high);

  // start, a load and the rail signature are asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync   <= '0;
      load_sync    <= '0;
      latched_sync <= '0;
    end else begin
      start_sync   <= {start_sync[1:0], started};
      load_sync    <= {load_sync[1:0], loaded};
      latched_sync <= {latched_sync[0], opposite_rails};
    end
  end

  // each acts on the third clk edge after it, so a load drops run two to three clk periods later
  assign start_event = start_sync[1] && !start_sync[2];
  assign load_event  = load_sync[1] && !load_sync[2];
  assign load_seen   = load_sync[1];

  assign latched = latched_sync[1];

  // count is the reset period while counting, and how long the latch has held while running
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting <= 1'b0;
      count    <= '0;
      run      <= 1'b0;
    end else if (start_event) begin
      counting <= 1'b1;
      count    <= '0;
      run      <= 1'b0;
    end else if (load_event) begin
      counting <= 1'b0;
      count    <= '0;
      run      <= 1'b0;
    end else if (counting) begin
      count <= count + 1'b1;
      if (count == RESET_PERIODS - 1) begin
        counting <= 1'b0;
        count    <= '0;
        run      <= 1'b1;
      end
    end else if (run && latched) begin
      // held for more than two periods of f0, 32 clk periods a code
      count <= count + 1'b1;
      if (count == {f0, 5'd0}) begin
        counting <= 1'b1;
        count    <= '0;
        run      <= 1'b0;
      end
    end else begin
      count <= '0;
    end
  end

  assign reset = !run;

endmodule

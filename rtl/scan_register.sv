module scan_register #(
    parameter int WIDTH = 13,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             rst_n,
    input  logic             scan_clk,
    input  logic             scan_in,
    input  logic             scan_load,
    input  logic             status,
    input  logic             load_seen,
    output logic             scan_out,
    output logic [WIDTH-1:0] word,
    output logic             loaded
);

  logic [WIDTH:0] shift;
  logic           load_enable;
  logic           load_clock;
  logic           loaded_clear_n;

  // with scan_load high a scan_clk edge captures the shadow and status for read-back
  always_ff @(posedge scan_clk or negedge rst_n) begin
    if (!rst_n) shift <= '0;
    else if (scan_load) shift <= {status, word};
    else shift <= {shift[WIDTH-1:0], scan_in};
  end

  // scan_load rising while scan_clk is high starts a read-back and loads nothing. The latch holds
  // that choice while scan_load is high, so the read-back's own scan_clk edges make no load edge.
  always_latch begin
    if (!scan_load) load_enable = !scan_clk;
  end
  assign load_clock = scan_load && load_enable;

  // the shadow changes only on a load, so nothing moves while bits shift
  always_ff @(posedge load_clock or negedge rst_n) begin
    if (!rst_n) word <= RESET_WORD;
    else word <= shift[WIDTH-1:0];
  end

  // set by a load, cleared once the clk domain has seen it
  assign loaded_clear_n = rst_n && !load_seen;
  always_ff @(posedge load_clock or negedge loaded_clear_n) begin
    if (!loaded_clear_n) loaded <= 1'b0;
    else loaded <= 1'b1;
  end

  assign scan_out = shift[WIDTH];

endmodule

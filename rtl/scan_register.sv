module scan_register #(
    parameter int WIDTH = 13,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             rst_n,
    input  logic             scan_clk,
    input  logic             scan_in,
    input  logic             scan_load,
    input  logic             status,
    output logic             scan_out,
    output logic [WIDTH-1:0] word
);

  logic [WIDTH:0] shift;

  // with scan_load high a scan_clk edge captures the shadow and status for read-back
  always_ff @(posedge scan_clk or negedge rst_n) begin
    if (!rst_n) shift <= '0;
    else if (scan_load) shift <= {status, word};
    else shift <= {shift[WIDTH-1:0], scan_in};
  end

  // the shadow copy changes only on the rising edge of scan_load, so nothing moves while bits shift
  always_ff @(posedge scan_load or negedge rst_n) begin
    if (!rst_n) word <= RESET_WORD;
    else word <= shift[WIDTH-1:0];
  end

  assign scan_out = shift[WIDTH];

endmodule

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       scan_clk,
    input  logic       scan_in,
    input  logic       scan_load,
    input  logic       start,
    input  logic       va_high,
    input  logic       va_low,
    input  logic       vb_high,
    input  logic       vb_low,
    output logic       scan_out,
    output logic       run,
    output logic       reset,
    output logic       lowpass,
    output logic       highpass,
    output logic       bandpass,
    output logic       notch_bandpass,
    output logic       notch_highpass,
    output logic       notch_lowpass,
    output logic       cn,
    output logic [3:0] f0,
    output logic [2:0] q,
    output logic       sel_vout,
    output logic       sel_va,
    output logic       sel_vb,
    output logic       sel_vcm,
    output logic       sel_monitor
);

  // bandpass, f0 code 1, q code 1, test bus off
  localparam logic [12:0] RESET_WORD = {1'b0, 3'd0, 3'd1, 4'd1, 2'b10};

  logic [12:0] word;
  logic        status;
  logic        loaded;
  logic        load_seen;

  scan_register #(.WIDTH(13), .RESET_WORD(RESET_WORD)) scan (
      .rst_n, .scan_clk, .scan_in, .scan_load, .status, .load_seen, .scan_out, .word, .loaded
  );

  decoder levels (
      .word, .status, .lowpass, .highpass, .bandpass, .notch_bandpass, .notch_highpass, .notch_lowpass, .cn,
      .f0, .q, .sel_vout, .sel_va, .sel_vb, .sel_vcm, .sel_monitor
  );

  sequencer #(.RESET_PERIODS(8)) steps (
      .clk, .rst_n, .start, .loaded, .va_high, .va_low, .vb_high, .vb_low, .f0, .load_seen, .reset, .run
  );

endmodule

`timescale 1ns / 1ps

// reference model of the controller at its pins, written from the tables of its ports and scan word
module controller_model (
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

  localparam logic [12:0] AFTER_RESET = 13'b0_000_001_0001_10;
  localparam int LATENCY = 3;
  // the start or load flop is held clear from the second clk edge after it to the fourth, so a
  // second one before the fourth edge is merged with the first
  localparam int MERGE_EDGES = 4;
  localparam int RESET_PERIODS = 8;

  typedef enum {IDLE, RESETTING, RUNNING} mode_t;

  logic [13:0] chain;
  logic [12:0] shadow;
  mode_t       mode;
  int          periods_left;
  int          held;
  bit          start_seen;
  bit          load_seen;
  int          start_edges;
  int          load_edges;
  bit [1:0]    signature_late;

  function automatic logic [3:0] code_used(input logic [12:0] bits);
    return bits[5:2] == 0 ? 4'd1 : bits[5:2];
  endfunction

  function automatic logic status_of(input logic [12:0] bits);
    return bits[5:2] == 0;
  endfunction

  // scan chain
  always @(negedge rst_n) begin
    chain  = '0;
    shadow = AFTER_RESET;
  end

  always @(posedge scan_clk) begin
    if (rst_n === 1'b1) begin
      if (scan_load === 1'b1) chain = {status_of(shadow), shadow};
      else chain = {chain[12:0], scan_in};
    end
  end

  // a load is a rising scan_load with scan_clk low; one with scan_clk high starts a read-back
  always @(posedge scan_load) begin
    if (rst_n === 1'b1 && scan_clk === 1'b0) begin
      shadow = chain[12:0];
      if (!load_seen) begin
        load_seen  = 1;
        load_edges = 0;
      end
    end
  end

  always @(posedge start) begin
    if (rst_n === 1'b1 && !start_seen) begin
      start_seen  = 1;
      start_edges = 0;
    end
  end

  // sequencer, one step a clk edge; start and a load act on the third edge after them,
  // and the rail signature reaches the count two edges late
  always @(posedge clk or negedge rst_n) begin
    bit fire_start;
    bit fire_load;
    bit seen;
    if (!rst_n) begin
      mode           = IDLE;
      periods_left   = 0;
      held           = 0;
      start_seen     = 0;
      load_seen      = 0;
      signature_late = 0;
    end else begin
      fire_start = 0;
      fire_load  = 0;
      if (start_seen) begin
        fire_start = ++start_edges == LATENCY;
        if (start_edges == MERGE_EDGES) start_seen = 0;
      end
      if (load_seen) begin
        fire_load = ++load_edges == LATENCY;
        if (load_edges == MERGE_EDGES) load_seen = 0;
      end
      seen = signature_late[1];
      signature_late = {signature_late[0], (va_high && vb_low) || (va_low && vb_high)};
      if (fire_start) begin
        mode         = RESETTING;
        periods_left = RESET_PERIODS;
      end else if (fire_load) begin
        mode = IDLE;
      end else if (mode == RESETTING) begin
        if (--periods_left == 0) begin
          mode = RUNNING;
          held = 0;
        end
      end else if (mode == RUNNING) begin
        held = seen ? held + 1 : 0;
        if (held > 32 * code_used(shadow)) begin
          mode         = RESETTING;
          periods_left = RESET_PERIODS;
        end
      end
    end
  end

  // decoded levels, from the topology, f0, Q and test-bus rows
  always @* begin
    {lowpass, highpass, bandpass, notch_bandpass, notch_highpass, notch_lowpass, cn} = '0;
    case (shadow[1:0])
      2'b00: {notch_bandpass, notch_highpass, notch_lowpass, cn} = '1;
      2'b01: {highpass, notch_highpass, cn} = '1;
      2'b10: {bandpass, notch_bandpass, cn} = '1;
      2'b11: {lowpass, notch_lowpass} = '1;
    endcase
    f0 = code_used(shadow);
    q  = shadow[8:6];
    {sel_vout, sel_va, sel_vb, sel_vcm, sel_monitor} = '0;
    if (shadow[12]) begin
      case (shadow[11:9])
        3'd1: sel_vout = 1;
        3'd2: sel_va = 1;
        3'd3: sel_vb = 1;
        3'd4: sel_vcm = 1;
        3'd5: sel_monitor = 1;
        default: ;
      endcase
    end
    scan_out = chain[13];
    run      = mode == RUNNING;
    reset    = !run;
  end

endmodule

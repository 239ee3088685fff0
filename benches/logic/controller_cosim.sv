`timescale 1ns / 1ps

// The RTL controller for ngspice's d_cosim, whose Icarus shim maps the top module's ports in order,
// inputs first. Every port is one bit, so that no bus order has to be guessed.
module controller_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic scan_clk,
    input  logic scan_in,
    input  logic scan_load,
    input  logic start,
    input  logic va_high,
    input  logic va_low,
    input  logic vb_high,
    input  logic vb_low,
    output logic scan_out,
    output logic run,
    output logic reset,
    output logic lowpass,
    output logic highpass,
    output logic bandpass,
    output logic notch_bandpass,
    output logic notch_highpass,
    output logic notch_lowpass,
    output logic cn,
    output logic f0_0,
    output logic f0_1,
    output logic f0_2,
    output logic f0_3,
    output logic q_0,
    output logic q_1,
    output logic q_2,
    output logic sel_vout,
    output logic sel_va,
    output logic sel_vb,
    output logic sel_vcm,
    output logic sel_monitor
);

  logic [21:0] levels;
  logic        reset_pin;

  // The shim sets the inputs to 0 before the RTL's processes start, so rst_n low from time 0 would
  // reset nothing. Seen 1 ns late it falls from unknown to 0 and resets the flops, as power-on does.
  assign #1 reset_pin = rst_n;

  controller rtl (
      .clk, .rst_n(reset_pin), .scan_clk, .scan_in, .scan_load, .start, .va_high, .va_low, .vb_high, .vb_low,
      .scan_out(levels[21]), .run(levels[20]), .reset(levels[19]), .lowpass(levels[18]), .highpass(levels[17]),
      .bandpass(levels[16]), .notch_bandpass(levels[15]), .notch_highpass(levels[14]), .notch_lowpass(levels[13]),
      .cn(levels[12]), .f0(levels[11:8]), .q(levels[7:5]), .sel_vout(levels[4]), .sel_va(levels[3]),
      .sel_vb(levels[2]), .sel_vcm(levels[1]), .sel_monitor(levels[0])
  );

  // outputs 1 ns after the RTL, as a cell's delay
  assign #1 {scan_out, run, reset, lowpass, highpass, bandpass, notch_bandpass, notch_highpass, notch_lowpass, cn,
             f0_3, f0_2, f0_1, f0_0, q_2, q_1, q_0, sel_vout, sel_va, sel_vb, sel_vcm, sel_monitor} = levels;

endmodule

module decoder (
    input  logic [12:0] word,
    output logic        status,
    output logic        lowpass,
    output logic        highpass,
    output logic        bandpass,
    output logic        notch_bandpass,
    output logic        notch_highpass,
    output logic        notch_lowpass,
    output logic        cn,
    output logic [3:0]  f0,
    output logic [2:0]  q,
    output logic        sel_vout,
    output logic        sel_va,
    output logic        sel_vb,
    output logic        sel_vcm,
    output logic        sel_monitor
);

  localparam logic [1:0] NOTCH = 2'b00, HIGHPASS = 2'b01, BANDPASS = 2'b10, LOWPASS = 2'b11;

  logic [1:0] topology;
  logic [3:0] f0_code;
  logic [2:0] bus_select;
  logic       test_mode;
  logic       notch;

  assign topology   = word[1:0];
  assign f0_code    = word[5:2];
  assign q          = word[8:6];
  assign bus_select = word[11:9];
  assign test_mode  = word[12];

  assign notch    = topology == NOTCH;
  assign highpass = topology == HIGHPASS;
  assign bandpass = topology == BANDPASS;
  assign lowpass  = topology == LOWPASS;

  // element routing
  assign notch_bandpass = notch || bandpass;
  assign notch_highpass = notch || highpass;
  assign notch_lowpass  = notch || lowpass;
  assign cn             = !lowpass;

  // f0 code 0 is no valid setting
  assign status = f0_code == 4'd0;
  assign f0     = status ? 4'd1 : f0_code;

  assign sel_vout    = test_mode && bus_select == 3'd1;
  assign sel_va      = test_mode && bus_select == 3'd2;
  assign sel_vb      = test_mode && bus_select == 3'd3;
  assign sel_vcm     = test_mode && bus_select == 3'd4;
  assign sel_monitor = test_mode && bus_select == 3'd5;

endmodule

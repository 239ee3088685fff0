`timescale 1ns / 1ps

// self-checking bench of the controller against controller_model, for the RTL and the netlist alike
module logic_bench;

  localparam int CLK_PERIOD = 1000;
  localparam int SCAN_PERIOD = 100;
  localparam int RESET_PERIODS = 8;
  // a bound on simulated clk periods, so a bench that hangs ends without its last line
  localparam int PERIOD_LIMIT = 40000;

  logic       clk;
  logic       rst_n;
  logic       scan_clk;
  logic       scan_in;
  logic       scan_load;
  logic       start;
  logic       va_high;
  logic       va_low;
  logic       vb_high;
  logic       vb_low;

  wire  [27:0] dut_outputs;
  wire  [27:0] model_outputs;

  controller dut (
      .clk, .rst_n, .scan_clk, .scan_in, .scan_load, .start, .va_high, .va_low, .vb_high, .vb_low,
      .scan_out(dut_outputs[27]), .run(dut_outputs[26]), .reset(dut_outputs[25]), .lowpass(dut_outputs[24]),
      .highpass(dut_outputs[23]), .bandpass(dut_outputs[22]), .notch_bandpass(dut_outputs[21]),
      .notch_highpass(dut_outputs[20]), .notch_lowpass(dut_outputs[19]), .cn(dut_outputs[18]),
      .f0(dut_outputs[17:14]), .q(dut_outputs[13:11]), .sel_vout(dut_outputs[10]), .sel_va(dut_outputs[9]),
      .sel_vb(dut_outputs[8]), .sel_vcm(dut_outputs[7]), .sel_monitor(dut_outputs[6])
  );

  controller_model model (
      .clk, .rst_n, .scan_clk, .scan_in, .scan_load, .start, .va_high, .va_low, .vb_high, .vb_low,
      .scan_out(model_outputs[27]), .run(model_outputs[26]), .reset(model_outputs[25]),
      .lowpass(model_outputs[24]), .highpass(model_outputs[23]), .bandpass(model_outputs[22]),
      .notch_bandpass(model_outputs[21]), .notch_highpass(model_outputs[20]), .notch_lowpass(model_outputs[19]),
      .cn(model_outputs[18]), .f0(model_outputs[17:14]), .q(model_outputs[13:11]),
      .sel_vout(model_outputs[10]), .sel_va(model_outputs[9]), .sel_vb(model_outputs[8]),
      .sel_vcm(model_outputs[7]), .sel_monitor(model_outputs[6])
  );

  // bits 5:0 are not driven
  assign dut_outputs[5:0]   = '0;
  assign model_outputs[5:0] = '0;

  wire        run      = dut_outputs[26];
  wire        reset    = dut_outputs[25];
  wire        scan_out = dut_outputs[27];
  wire  [6:0] routing  = dut_outputs[24:18];
  wire  [3:0] f0       = dut_outputs[17:14];
  wire  [2:0] q        = dut_outputs[13:11];
  wire  [4:0] selects  = dut_outputs[10:6];

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  bit comparing = 0;
  int periods = 0;
  int run_falls = 0;
  int run_rise_period = 0;
  logic [12:0] expected;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("failed: %s at %0t", what, $time);
    end
  endtask

  task automatic compare(input string where);
    checks++;
    if (dut_outputs !== model_outputs) begin
      failures++;
      $display("failed: outputs %b, model %b, %s at %0t", dut_outputs[27:6], model_outputs[27:6], where, $time);
    end
  endtask

  task automatic count_unknowns();
    for (int bit_index = 6; bit_index < 28; bit_index++)
      if (dut_outputs[bit_index] !== 1'b0 && dut_outputs[bit_index] !== 1'b1) reset_unknowns++;
  endtask

  // every clk edge, a quarter period after it
  always @(posedge clk) begin
    periods++;
    if (periods > PERIOD_LIMIT) $fatal(1, "the bench ran past %0d clk periods", PERIOD_LIMIT);
    // off the 25 ns grid of the scan edges
    #(CLK_PERIOD / 4 + 12);
    if (comparing) compare("clk edge");
  end

  always @(negedge run) if (comparing) run_falls++;
  always @(posedge run) run_rise_period = periods;

  task automatic periods_wait(input int count);
    repeat (count) @(posedge clk);
    #(CLK_PERIOD / 2);
  endtask

  // loads and starts keep clear of clk edges, so that the edge that sees them is known
  task automatic clear_of_clk();
    @(negedge clk);
    #(CLK_PERIOD / 10);
  endtask

  task automatic shift_word(input logic [13:0] bits);
    for (int index = 13; index >= 0; index--) begin
      scan_in = bits[index];
      #(SCAN_PERIOD / 2) scan_clk = 1;
      #(SCAN_PERIOD / 2) scan_clk = 0;
    end
  endtask

  // shift, then scan_load rises with scan_clk low
  task automatic load_word(input logic [12:0] word);
    shift_word({1'b0, word});
    #(SCAN_PERIOD / 2);
    clear_of_clk();
    scan_load = 1;
    #(SCAN_PERIOD / 2) scan_load = 0;
    #(SCAN_PERIOD / 2);
    expected = word;
  endtask

  // the filter bench's order: scan_load rises with scan_clk low and loads, the next edge captures,
  // scan_load falls with scan_clk high
  task automatic load_and_capture(input logic [12:0] word);
    shift_word({1'b1, word});
    #(SCAN_PERIOD / 2);
    clear_of_clk();
    scan_load = 1;
    expected = word;
    #(SCAN_PERIOD / 4) scan_clk = 1;
    #(SCAN_PERIOD / 4) scan_load = 0;
    #(SCAN_PERIOD / 4) scan_clk = 0;
    #(SCAN_PERIOD / 4);
  endtask

  // scan_load rises with scan_clk high, and the next edge captures
  task automatic capture();
    scan_clk = 1;
    #(SCAN_PERIOD / 4) scan_load = 1;
    #(SCAN_PERIOD / 4) scan_clk = 0;
    #(SCAN_PERIOD / 2) scan_clk = 1;
    #(SCAN_PERIOD / 4) scan_load = 0;
    #(SCAN_PERIOD / 4) scan_clk = 0;
    #(SCAN_PERIOD / 2);
  endtask

  // status first, one bit before each of thirteen edges and one after the last
  task automatic shift_out(output logic [13:0] bits);
    for (int index = 13; index >= 0; index--) begin
      bits[index] = scan_out;
      check(scan_out === model_outputs[27], "scan_out against the model");
      if (index > 0) begin
        scan_in = index[0];
        #(SCAN_PERIOD / 2) scan_clk = 1;
        #(SCAN_PERIOD / 2) scan_clk = 0;
      end
    end
  endtask

  task automatic read_back(input logic [12:0] word, input string what);
    logic [13:0] bits;
    capture();
    shift_out(bits);
    check(bits === {word[5:2] == 0, word}, $sformatf("read-back of %s: %b, loaded %b", what, bits, word));
  endtask

  task automatic read_back_captured(input logic [12:0] word, input string what);
    logic [13:0] bits;
    shift_out(bits);
    check(bits === {word[5:2] == 0, word}, $sformatf("read-back of %s: %b, loaded %b", what, bits, word));
  endtask

  function automatic logic [12:0] make_word(input int topology, input int code, input int q_code,
                                            input int select, input bit test_mode);
    return {test_mode, 3'(select), 3'(q_code), 4'(code), 2'(topology)};
  endfunction

  // lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn, from the topology table
  function automatic logic [6:0] routing_of(input int topology);
    case (topology)
      0: return 7'b000_111_1;
      1: return 7'b010_010_1;
      2: return 7'b001_100_1;
      default: return 7'b100_001_0;
    endcase
  endfunction

  function automatic logic [4:0] selects_of(input int select, input bit test_mode);
    if (!test_mode || select < 1 || select > 5) return '0;
    return 5'b10000 >> (select - 1);
  endfunction

  task automatic check_fields(input logic [12:0] word, input string what);
    check(routing === routing_of(word[1:0]), $sformatf("routing %b, %s", routing, what));
    check(f0 === (word[5:2] == 0 ? 4'd1 : word[5:2]), $sformatf("f0 %0d, %s", f0, what));
    check(q === word[8:6], $sformatf("q %0d, %s", q, what));
    check(selects === selects_of(word[11:9], word[12]), $sformatf("selects %b, %s", selects, what));
    compare(what);
  endtask

  // returns at the rising edge of start
  task automatic start_pulse(input int width);
    clear_of_clk();
    start = 1;
    fork
      #(width) start = 0;
    join_none
  endtask

  task automatic start_and_run();
    start_pulse(2 * CLK_PERIOD);
    periods_wait(3 + RESET_PERIODS + 1);
    check(run === 1'b1, "run after a start");
  endtask

  // run rises this many clk edges after first, or stays low if edges is 0
  task automatic run_from(input int first, input int edges, input string what);
    while (periods - first < (edges > 0 ? edges : 3 + RESET_PERIODS + 8) + 2) @(posedge clk);
    #(CLK_PERIOD / 2);
    if (edges > 0)
      check(run === 1'b1 && run_rise_period - first == edges,
            $sformatf("%s, run rose %0d clk edges after the first, not %0d", what, run_rise_period - first, edges));
    else
      check(run === 1'b0, $sformatf("%s, run stays low", what));
  endtask

  // a second start some tenths of a clk period after the first, which comes offset after a rising clk edge
  task automatic second_start(input int offset, input int tenths, input int edges);
    int falls = run_falls;
    int first;
    string what = $sformatf("a second start %0d.%0d periods after a first start %0d ns after a clk edge",
                            tenths / 10, tenths % 10, offset);
    @(posedge clk);
    #(offset) start = 1;
    first = periods;
    #(CLK_PERIOD / 2) start = 0;
    #(tenths * CLK_PERIOD / 10 - CLK_PERIOD / 2) start = 1;
    #(CLK_PERIOD / 2) start = 0;
    run_from(first, edges, what);
    check(run_falls == falls + 1, {what, ", run falls once"});
  endtask

  // a start 1.5 periods after a load, then a second load of the same word
  task automatic second_load(input int tenths, input int edges);
    int first;
    string what = $sformatf("a second load %0d.%0d periods after the first, a start between", tenths / 10, tenths % 10);
    shift_word({1'b0, expected});
    #(SCAN_PERIOD / 2);
    clear_of_clk();
    scan_load = 1;
    first = periods;
    #(SCAN_PERIOD / 2) scan_load = 0;
    #(3 * CLK_PERIOD / 2 - SCAN_PERIOD / 2) start = 1;
    #(CLK_PERIOD / 2) start = 0;
    #(tenths * CLK_PERIOD / 10 - 2 * CLK_PERIOD) scan_load = 1;
    #(SCAN_PERIOD / 2) scan_load = 0;
    run_from(first, edges, what);
  endtask

  task automatic rails(input logic a_high, input logic a_low, input logic b_high, input logic b_low);
    {va_high, va_low, vb_high, vb_low} = {a_high, a_low, b_high, b_low};
  endtask

  // from one falling clk edge to another, so the levels are seen by exactly count rising edges
  task automatic rails_for(input logic [3:0] levels, input int count);
    {va_high, va_low, vb_high, vb_low} = levels;
    repeat (count) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic hold_rails(input logic [3:0] levels, input int count);
    @(negedge clk);
    rails_for(levels, count);
    {va_high, va_low, vb_high, vb_low} = '0;
  endtask

  task automatic latch_case(input int code, input logic [3:0] levels, input string polarity);
    int limit = 32 * code;
    int falls;
    string what;
    load_word(make_word(2, code, 1, 3, 1));
    start_and_run();

    what = $sformatf("latch %s at code %0d held %0d periods", polarity, code, limit);
    falls = run_falls;
    hold_rails(levels, limit);
    periods_wait(4);
    check(run_falls == falls && run === 1'b1, {what, ", no trip"});

    what = $sformatf("latch %s at code %0d held %0d periods with a break", polarity, code, 2 * limit);
    falls = run_falls;
    @(negedge clk);
    rails_for(levels, limit);
    rails_for(4'b0000, 1);
    rails_for(levels, limit);
    rails(0, 0, 0, 0);
    periods_wait(4);
    check(run_falls == falls && run === 1'b1, {what, ", no trip"});

    what = $sformatf("latch %s at code %0d held %0d periods", polarity, code, limit + 1);
    falls = run_falls;
    hold_rails(levels, limit + 1);
    periods_wait(2);
    check(run_falls == falls + 1 && run === 1'b0, {what, ", reset"});
    periods_wait(RESET_PERIODS);
    check(run === 1'b1, {what, ", run again"});
  endtask

  initial begin
    logic [12:0] word;
    int falls;

    $timeformat(-9, 0, " ns", 0);

    // reset test: rst_n falls from X to 0 with every other input unknown
    #(CLK_PERIOD / 2) rst_n = 0;
    #(CLK_PERIOD / 2) count_unknowns();
    {clk, scan_clk, scan_in, scan_load, start} = '0;
    rails(0, 0, 0, 0);
    #(CLK_PERIOD / 2) clk = 1;
    #(CLK_PERIOD / 2) clk = 0;
    count_unknowns();
    #(CLK_PERIOD / 2) rst_n = 1;
    fork
      forever #(CLK_PERIOD / 2) clk = !clk;
    join_none
    repeat (3) begin
      @(posedge clk) #(CLK_PERIOD / 4) count_unknowns();
    end
    comparing = 1;

    // after reset: bandpass, f0 code 1, q code 1, bus off
    expected = make_word(2, 1, 1, 0, 0);
    check_fields(expected, "after reset");
    check(reset === 1'b1 && run === 1'b0, "reset after rst_n");
    read_back(expected, "the word after reset");

    // every field
    for (int topology = 0; topology < 4; topology++) begin
      word = make_word(topology, 5 + topology, 7 - topology, 1 + topology, 1);
      load_word(word);
      check_fields(word, $sformatf("topology %0d", topology));
      read_back(word, $sformatf("topology %0d", topology));
    end
    for (int code = 0; code < 16; code++) begin
      word = make_word(code % 4, code, code % 8, 2, code % 2);
      load_and_capture(word);
      check_fields(word, $sformatf("f0 code %0d", code));
      read_back_captured(word, $sformatf("f0 code %0d", code));
    end
    for (int q_code = 0; q_code < 8; q_code++) begin
      word = make_word(1, 15 - q_code, q_code, 5, 0);
      load_word(word);
      check_fields(word, $sformatf("q code %0d", q_code));
      read_back(word, $sformatf("q code %0d", q_code));
    end
    for (int test_mode = 0; test_mode < 2; test_mode++) begin
      for (int select = 0; select < 8; select++) begin
        word = make_word(3, select + 3, 2, select, test_mode);
        load_word(word);
        check_fields(word, $sformatf("bus select %0d, test mode %0d", select, test_mode));
        read_back(word, $sformatf("bus select %0d, test mode %0d", select, test_mode));
      end
    end

    // a read-back after shifting another word does not load it
    word = make_word(0, 9, 4, 4, 1);
    load_word(word);
    shift_word({1'b1, ~word});
    read_back(word, "a word shifted but not loaded");
    check_fields(word, "after a read-back of a word not loaded");
    read_back(word, "a second read-back");
    check_fields(word, "after a second read-back");

    // start, and a read-back while running keeps it running
    word = make_word(2, 1, 1, 3, 1);
    load_word(word);
    start_and_run();
    falls = run_falls;
    shift_word(14'h2aaa);
    read_back(word, "a read-back while running");
    periods_wait(6);
    check(run_falls == falls && run === 1'b1, "a read-back while running keeps run");
    check_fields(word, "after a read-back while running");

    // a load while running returns to reset until the next start
    word = make_word(1, 3, 2, 1, 1);
    load_word(word);
    periods_wait(3);
    check(run === 1'b0 && reset === 1'b1, "reset after a load while running");
    check_fields(word, "the word loaded while running");
    periods_wait(20);
    check(run === 1'b0, "still in reset 20 periods after the load");
    start_and_run();

    // a load during the reset sequence stops it
    start_pulse(CLK_PERIOD / 2);
    periods_wait(6);
    load_word(make_word(2, 1, 1, 3, 1));
    periods_wait(RESET_PERIODS + 4);
    check(run === 1'b0, "a load during the reset sequence holds reset");
    start_and_run();

    // start twice: while running, and again during the reset sequence
    falls = run_falls;
    start_pulse(CLK_PERIOD);
    periods_wait(3);
    check(run === 1'b0 && run_falls == falls + 1, "a start while running resets");
    periods_wait(4);
    start_pulse(CLK_PERIOD);
    periods_wait(3 + RESET_PERIODS - 1);
    check(run === 1'b0, "a second start during the reset sequence restarts it");
    periods_wait(1);
    check(run === 1'b1, "run after the second start");

    // second starts and loads, merged before the fourth clk edge after the first. That edge comes
    // 3.4 periods after a start 600 ns after a clk edge, and 3.95 periods after one 50 ns after it.
    second_start(600, 25, 3 + RESET_PERIODS);
    second_start(600, 35, 7 + RESET_PERIODS);
    second_start(600, 45, 8 + RESET_PERIODS);
    second_start(50, 25, 3 + RESET_PERIODS);
    second_start(50, 35, 3 + RESET_PERIODS);
    second_start(50, 45, 7 + RESET_PERIODS);
    second_load(25, 5 + RESET_PERIODS);
    second_load(45, 0);
    check_fields(expected, "after a second load");
    start_and_run();

    // a start shorter than a clk period, between edges and across one
    load_word(make_word(2, 1, 1, 3, 1));
    periods_wait(4);
    start_pulse(CLK_PERIOD / 50);
    periods_wait(3 + RESET_PERIODS);
    check(run === 1'b1, "run after a short start between clk edges");
    load_word(make_word(2, 1, 1, 3, 1));
    periods_wait(4);
    @(posedge clk);
    #(CLK_PERIOD - CLK_PERIOD / 50) start = 1;
    #(CLK_PERIOD / 25) start = 0;
    periods_wait(3 + RESET_PERIODS - 1);
    check(run === 1'b1, "run after a short start across a clk edge");

    // latch count
    latch_case(1, 4'b1001, "va high, vb low");
    latch_case(1, 4'b0110, "va low, vb high");
    latch_case(8, 4'b1001, "va high, vb low");
    latch_case(8, 4'b0110, "va low, vb high");
    latch_case(15, 4'b1001, "va high, vb low");
    latch_case(15, 4'b0110, "va low, vb high");

    // clipping alone, both rails of one output, and a latch while idle never trip
    falls = run_falls;
    hold_rails(4'b1000, 200);
    hold_rails(4'b1010, 600);
    hold_rails(4'b1100, 600);
    periods_wait(4);
    check(run_falls == falls && run === 1'b1, "no trip on clipping alone");
    load_word(make_word(1, 15, 1, 0, 0));
    periods_wait(4);
    hold_rails(4'b1001, 600);
    periods_wait(4);
    check(run === 1'b0, "no run from a latch while idle");

    periods_wait(2);
    $display("bench checks %0d", checks);
    $display("bench failures %0d", failures);
    $display("bench reset_unknowns %0d", reset_unknowns);
    $display("bench end");
    $finish;
  end

endmodule

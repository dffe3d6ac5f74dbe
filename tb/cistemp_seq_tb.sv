// Self-checking bench of the conversion sequencer, driving the real-number model of the analog core.
`timescale 1ns / 1ps

module cistemp_seq_tb;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;
  localparam real VREF      = 0.35;
  localparam real KNOWN_C   = 27.0;   // temperature of tests/cases/model_ideal_27c.params

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode = 1'b0;
  logic       hold = 1'b0;
  logic [1:0] site = 2'd0;
  logic [7:0] en;
  logic       rst, off, gain, sample;
  logic [3:0] sel;
  real        out, adc;

  cistemp_seq sequencer (.*);
  cistemp_model analog (.*);

  always #250 clk = ~clk;

  integer failures = 0;
  integer checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, what);
  endtask

  // REFERENCE
  // The conversion table of the sequencer's documentation, kept apart from the RTL.
  integer     cycle = 39;
  logic       running = 1'b0;
  logic       taken_mode = 1'b0;
  logic [1:0] taken_site = 2'd0;
  logic [2:0] pointer [8];

  initial for (int i = 0; i < 8; i++) pointer[i] = 3'd0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle = 39;
      running = 1'b0;
      taken_mode = 1'b0;
      taken_site = 2'd0;
      for (int i = 0; i < 8; i++) pointer[i] = 3'd0;
    end else if (cycle == 39) begin
      if (running && !hold) pointer[{taken_site, taken_mode}] = pointer[{taken_site, taken_mode}] + 3'd1;
      cycle = 0;
      running = 1'b1;
      taken_mode = mode;
      taken_site = site;
    end else begin
      cycle++;
    end
  end

  function automatic logic [15:0] expected();
    logic [7:0] enables;
    logic       reset_switch, offset_drive, sampling;
    if (!rst_n || !running) return {1'b0, 1'b0, 1'b0, 1'b1, 4'b0001, 8'hff};
    enables      = (cycle <= 19) ? 8'hff : 8'd1 << pointer[{taken_site, taken_mode}];
    reset_switch = cycle <= 7;
    offset_drive = cycle >= 20 && taken_mode;
    sampling     = cycle <= 17 || (cycle >= 20 && cycle <= 38);
    return {sampling, taken_mode, offset_drive, reset_switch, 4'd1 << taken_site, enables};
  endfunction

  // TABLE CHECK
  // Outputs are compared in the middle of each cycle, and in reset 1 ns after RST_N falls.
  logic [15:0] outputs, previous;
  assign outputs = {sample, gain, off, rst, sel, en};

  always @(negedge clk) begin
    checks++;
    if (outputs !== expected())
      fail($sformatf("cycle %0d: outputs %b, table %b", cycle, outputs, expected()));
  end

  always @(negedge rst_n) begin
    #1;
    if (outputs !== expected()) fail($sformatf("in reset: outputs %b, table %b", outputs, expected()));
  end

  // QUIET CYCLES
  // No analog control moves on the edge where SAMPLE falls, and outputs move only on rising clock edges
  // or with the reset.
  always @(posedge clk) begin
    previous = outputs;
    #1;
    if (previous[15] && !sample && outputs[14:0] !== previous[14:0])
      fail($sformatf("analog controls moved with the ADC's hold: %b to %b", previous[14:0], outputs[14:0]));
  end

  always @(outputs) begin
    if (rst_n && clk !== 1'b1) fail("outputs moved away from a rising clock edge");
    else if (rst_n && $time % 500 != 250) fail("outputs moved away from a rising clock edge");
  end

  // READINGS
  // Each conversion's reading, in C, must be the model's known temperature; the units of each
  // site and mode are counted over eight of its conversions.
  real vout_a;
  logic [2:0] used [8][64];
  integer     used_count [8];

  task automatic forget_units();
    for (int i = 0; i < 8; i++) used_count[i] = 0;
  endtask

  function automatic real celsius(input logic zoomed, input real reading);
    real slope;
    slope = (zoomed ? 48.0 : 12.0) * BOLTZMANN / CHARGE * $ln(8.0);
    return (reading + (zoomed ? 7.0 * VREF : 0.0)) / slope - KELVIN;
  endfunction

  integer readings [2];

  always @(negedge sample) if (rst_n) begin
    #1;
    if (en === 8'hff) vout_a = adc;
    else begin
      int unit;
      unit = -1;
      for (int i = 0; i < 8; i++) if (en[i]) unit = i;
      if (used_count[{taken_site, taken_mode}] < 64) begin
        used[{taken_site, taken_mode}][used_count[{taken_site, taken_mode}]] = 3'(unit);
        used_count[{taken_site, taken_mode}]++;
      end
      if ($abs(celsius(gain, adc - vout_a) - KNOWN_C) > 0.01)
        fail($sformatf("site %0d, mode %0d, unit %0d reads %.4f C, not %.1f C",
                       taken_site, gain, unit, celsius(gain, adc - vout_a), KNOWN_C));
      readings[gain]++;
    end
  end

  task automatic check_rotations(input string scenario);
    for (int combination = 0; combination < 8; combination++) begin
      logic [7:0] seen;
      if (used_count[combination] < 8) begin
        fail($sformatf("%s: site %0d mode %0d converted %0d times, not 8", scenario,
                       combination >> 1, combination & 1, used_count[combination]));
        continue;
      end
      seen = 8'd0;
      for (int i = 0; i < 8; i++) seen[used[combination][i]] = 1'b1;
      if (seen !== 8'hff)
        fail($sformatf("%s: site %0d mode %0d used units %b in eight conversions", scenario,
                       combination >> 1, combination & 1, seen));
    end
  endtask

  // STIMULUS
  // Inputs change on falling clock edges, away from the edge that takes them.
  task automatic conversions(input int count);
    repeat (40 * count) @(negedge clk);
  endtask

  task automatic set_inputs(input logic new_mode, input logic [1:0] new_site);
    @(negedge clk);
    mode = new_mode;
    site = new_site;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset, then one site and mode
    #1100 rst_n = 1'b1;
    conversions(3);

    // sites and modes interleaved at every conversion, changed in mid-conversion
    forget_units();
    wait (cycle == 5);
    for (int round = 0; round < 8; round++)
      for (int combination = 0; combination < 8; combination++) begin
        set_inputs(combination[0], 2'(combination >> 1));
        repeat (39) @(negedge clk);
      end
    conversions(1);
    wait (cycle == 5);
    check_rotations("interleaved");

    // HOLD keeps the unit of a site and mode
    forget_units();
    set_inputs(1'b0, 2'd2);
    hold = 1'b1;
    conversions(4);
    wait (cycle == 5);
    hold = 1'b0;
    if (used_count[4] < 3 || used[4][0] != used[4][1] || used[4][1] != used[4][2])
      fail("HOLD did not keep the unit of site 2");

    // reset in mid-conversion, away from the clock edges
    conversions(1);
    wait (cycle == 25);
    #130 rst_n = 1'b0;
    forget_units();
    set_inputs(1'b1, 2'd3);
    repeat (2) @(negedge clk);
    #100 rst_n = 1'b1;
    conversions(3);
    wait (cycle == 5);
    if (used_count[7] < 3 || used[7][0] != 3'd0 || used[7][1] != 3'd1 || used[7][2] != 3'd2)
      fail("the pointer of site 3, zoomed, did not restart at unit 0 after reset");

    if (readings[0] < 8 || readings[1] < 8) fail("too few readings in one of the ranges");
    $display("checks = %0d", checks);
    $display("readings = %0d", readings[0] + readings[1]);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    forget_units();
    readings[0] = 0;
    readings[1] = 0;
    #5ms;
    fail("the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Sequencer driving the analog model, writing one conversion record line a conversion.
`timescale 1ns / 1ps

module cistemp_model_tb;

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

  // RECORD
  // +record=FILE, +conversions=N written after +skip=M, in +mode=0 or 1, with +hold=1 stopping the DEM
  string  path;
  integer file, conversions, skip, taken, pointer;
  real    vout_a;
  logic   phase_b;

  initial begin
    if (!$value$plusargs("record=%s", path)) $fatal(1, "no +record=FILE");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions=N");
    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    if (!$value$plusargs("mode=%d", mode)) mode = 1'b0;
    if (!$value$plusargs("hold=%d", hold)) hold = 1'b0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "# mode temperature_c pointer vout_a_v vout_b_v");
    taken = 0;
    #1100 rst_n = 1'b1;
  end

  always @(negedge sample) begin
    phase_b = en != 8'hff;
    #1;
    if (!phase_b) vout_a = adc;
    else begin
      pointer = -1;
      for (int unit = 0; unit < 8; unit++) if (en[unit]) pointer = unit;
      if (taken >= skip)
        $fdisplay(file, "%0d %.6f %0d %.9f %.9f", mode, analog.temperature_c, pointer, vout_a, adc);
      taken++;
      if (taken == skip + conversions) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule

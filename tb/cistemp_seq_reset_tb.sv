// Reset test of the conversion sequencer: every output known from reset on, with unknown inputs in reset.
`timescale 1ns / 1ps

module cistemp_seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       mode;
  logic       hold;
  logic [1:0] site;
  logic [7:0] en;
  logic       rst, off, gain, sample;
  logic [3:0] sel;

  cistemp_seq sequencer (.*);

  always #250 clk = ~clk;

  integer unknown = 0;
  integer samples = 0;
  logic   checking = 1'b0;

  // Every output bit is sampled just after each clock edge and in the middle of each cycle.
  task automatic look();
    samples++;
    if ($isunknown({en, rst, off, gain, sample, sel})) begin
      unknown++;
      if (unknown <= 10)
        $display("unknown output at %0t ps: en %b rst %b off %b gain %b sample %b sel %b",
                 $time, en, rst, off, gain, sample, sel);
    end
  endtask

  always @(clk) if (checking) begin
    #1 look();
  end

  task automatic sweep();
    for (int combination = 0; combination < 8; combination++) begin
      @(negedge clk);
      {site, mode} = 3'(combination);
      #20000;
    end
  endtask

  initial begin
    // power-up: registers and inputs unknown, then the reset falls between clock edges
    rst_n = 1'bx;
    mode  = 1'bx;
    hold  = 1'bx;
    site  = 2'bxx;
    #380 rst_n = 1'b0;
    #1 checking = 1'b1;
    look();

    // inputs settle during reset
    #2000;
    mode = 1'b0;
    hold = 1'b0;
    site = 2'd0;
    #1120 rst_n = 1'b1;

    // a conversion of every site and mode, a second reset in mid-conversion, and every one again
    sweep();
    #9870 rst_n = 1'b0;
    #1 look();
    #1500 rst_n = 1'b1;
    sweep();

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

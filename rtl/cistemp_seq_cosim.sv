// Sequencer with one input and one output vector for d_cosim under Verilator.
module cistemp_seq_cosim (
  input  logic [5:0]  in,   // {hold, site[1:0], mode, rst_n, clk}
  output logic [15:0] out   // {sample, gain, off, rst, sel[3:0], en[7:0]}
);

  cistemp_seq sequencer (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .mode   (in[2]),
    .site   (in[4:3]),
    .hold   (in[5]),
    .en     (out[7:0]),
    .sel    (out[11:8]),
    .rst    (out[12]),
    .off    (out[13]),
    .gain   (out[14]),
    .sample (out[15])
  );

endmodule

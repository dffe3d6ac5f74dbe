// Conversion sequencer for cistemp: DEM pointers, CDS phases, mode and site.
module cistemp_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  input  logic       hold,
  input  logic [1:0] site,
  output logic [7:0] en,
  output logic       rst,
  output logic       off,
  output logic       gain,
  output logic       sample,
  output logic [3:0] sel
);

  localparam int unsigned LAST_CYCLE = 39;
  localparam int unsigned LAST_A     = 19;  // last cycle with all units on
  localparam int unsigned LAST_RESET = 7;   // reset opens 5 us before the phase-A hold
  localparam int unsigned HOLD_A     = 17;  // ADC holds at the end of this cycle
  localparam int unsigned FIRST_B    = 20;
  localparam int unsigned HOLD_B     = 38;

  // STATE
  logic [5:0] cycle;
  logic       running;            // low until the first conversion starts
  logic       mode_taken;
  logic [1:0] site_taken;
  logic [2:0] pointer [8];        // one per {site, mode}

  // NEXT CYCLE
  logic       last;
  logic [5:0] cycle_next;
  logic       mode_next;
  logic [1:0] site_next;
  logic [2:0] unit_next;

  assign last       = cycle == 6'(LAST_CYCLE);
  assign cycle_next = last ? 6'd0 : cycle + 6'd1;
  assign mode_next  = last ? mode : mode_taken;
  assign site_next  = last ? site : site_taken;
  assign unit_next  = pointer[{site_next, mode_next}];

  // CYCLE COUNT AND INPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= 6'(LAST_CYCLE);
      running    <= 1'b0;
      mode_taken <= 1'b0;
      site_taken <= 2'd0;
    end else begin
      cycle      <= cycle_next;
      running    <= 1'b1;
      mode_taken <= mode_next;
      site_taken <= site_next;
    end
  end

  // DEM POINTERS
  // The pointer of a combination moves on the edge that ends its conversion,
  // so the next conversion of that site and mode uses the next unit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) pointer[i] <= 3'd0;
    end else if (last && running && !hold) begin
      pointer[{site_taken, mode_taken}] <= pointer[{site_taken, mode_taken}] + 3'd1;
    end
  end

  // OUTPUTS
  // Reset holds phase A with SAMPLE low. The first clock edge after reset
  // starts cycle 0 and takes MODE and SITE.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 8'hff;
      rst    <= 1'b1;
      off    <= 1'b0;
      gain   <= 1'b0;
      sample <= 1'b0;
      sel    <= 4'b0001;
    end else begin
      en     <= (cycle_next <= 6'(LAST_A)) ? 8'hff : 8'b1 << unit_next;
      rst    <= cycle_next <= 6'(LAST_RESET);
      off    <= cycle_next >= 6'(FIRST_B) && mode_next;
      gain   <= mode_next;
      sample <= cycle_next <= 6'(HOLD_A)
                || (cycle_next >= 6'(FIRST_B) && cycle_next <= 6'(HOLD_B));
      sel    <= 4'b0001 << site_next;
    end
  end

endmodule

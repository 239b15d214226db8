// ---------------------------------------------------------------------------
// ditlok_bandcal.sv -- band search of the Ditlok ring oscillator
// ---------------------------------------------------------------------------

module ditlok_bandcal (
  input  logic       ref_clk,
  input  logic       vco_clk,
  input  logic       en,
  output logic       cal,
  output logic       rstb,
  output logic [3:0] band,
  output logic       done,
  output logic       count_en
);

  localparam int FIRST_CYCLES = 7;
  localparam int TRIAL_CYCLES = 5;
  localparam int COUNT_CYCLES = 4;
  localparam int TARGET       = 32;

  // ---- Enable synchroniser ---------------------------------------------------

  logic en_meta, run_n;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) {run_n, en_meta} <= 2'b00;
    else     {run_n, en_meta} <= {en_meta, 1'b1};

  // ---- Search sequence (REF domain) ------------------------------------------

  // The count window opens and closes on falling REF edges, so the count is
  // stable half a cycle before the rising edge that reads it.
  logic [1:0] bit_index;
  logic [2:0] tick, tick_next, last_tick, last_tick_next;
  logic       decide, window, gate, over;

  assign last_tick      = (bit_index == 2'd3) ? 3'(FIRST_CYCLES - 1) : 3'(TRIAL_CYCLES - 1);
  assign decide         = (tick == last_tick);
  assign tick_next      = decide ? 3'd0 : tick + 3'd1;
  assign last_tick_next = (decide || bit_index != 2'd3) ? 3'(TRIAL_CYCLES - 1)
                                                        : 3'(FIRST_CYCLES - 1);

  always_ff @(posedge ref_clk or negedge run_n)
    if (!run_n) begin
      bit_index <= 2'd3;
      tick      <= 3'd0;
      band      <= 4'b1000;
      cal       <= 1'b1;
      rstb      <= 1'b0;
      done      <= 1'b0;
      count_en  <= 1'b0;
      window    <= 1'b0;
    end else if (!done) begin
      tick     <= tick_next;
      count_en <= 1'b1;
      window   <= (tick_next >= last_tick_next - 3'(COUNT_CYCLES))
                  && (tick_next < last_tick_next);

      if (decide) begin
        if (over) band[bit_index] <= 1'b0;

        if (bit_index == 2'd0) begin
          cal      <= 1'b0;
          rstb     <= 1'b1;
          done     <= 1'b1;
          count_en <= 1'b0;
          window   <= 1'b0;
        end else begin
          band[bit_index - 2'd1] <= 1'b1;
          bit_index              <= bit_index - 2'd1;
        end
      end
    end

  always_ff @(negedge ref_clk or negedge run_n)
    if (!run_n) gate <= 1'b0;
    else        gate <= window;

  // ---- Edge count (VCO domain) -------------------------------------------------

  logic       gate_meta, gate_sync;
  logic [5:0] count;

  always_ff @(posedge vco_clk or negedge run_n)
    if (!run_n) begin
      {gate_sync, gate_meta} <= 2'b00;
      count                  <= 6'd0;
      over                   <= 1'b0;
    end else begin
      {gate_sync, gate_meta} <= {gate_meta, gate};

      if (gate_sync) begin
        if (count != 6'd63)        count <= count + 6'd1;
        if (count == 6'(TARGET))   over  <= 1'b1;
      end else if (gate_meta) begin
        count <= 6'd0;
        over  <= 1'b0;
      end
    end

endmodule

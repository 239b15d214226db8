// ---------------------------------------------------------------------------
// ditlok_model_run.sv -- enable, search and lock run of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module ditlok_model_run;

  logic ref_clk = 1'b0;
  logic en      = 1'b0;
  logic vco_clk, cal, rstb, done;
  logic [3:0] band;

  ditlok_model pll (
    .ref_clk (ref_clk),
    .en      (en),
    .vco_clk (vco_clk),
    .cal     (cal),
    .rstb    (rstb),
    .done    (done),
    .band    (band)
  );

  // ---- Run settings ------------------------------------------------------------

  string params_path, edges_path, record_path;
  real   ref_first  = 10.1e-9;
  real   enable_at  = 230.1e-9;
  real   stop_at    = 16.2301e-6;
  real   ref_period = 125e-9;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: no +params=FILE");
    if (!$value$plusargs("edges=%s", edges_path))   $fatal(1, "model: no +edges=FILE");
    void'($value$plusargs("ref_first=%f", ref_first));
    void'($value$plusargs("enable=%f", enable_at));
    void'($value$plusargs("stop=%f", stop_at));
    void'($value$plusargs("ref_period=%f", ref_period));
    pll.ref_period = ref_period;
    pll.load_parameters(params_path);
    pll.loop_stop = stop_at;
    pll.edges_file = $fopen(edges_path, "w");
    if (pll.edges_file == 0) $fatal(1, "model: cannot write %s", edges_path);
    if ($value$plusargs("record=%s", record_path)) begin
      pll.record_file = $fopen(record_path, "w");
      if (pll.record_file == 0) $fatal(1, "model: cannot write %s", record_path);
    end
  end

  // ---- Reference and enable ----------------------------------------------------------

  initial begin
    #(ref_first * 1e9);
    forever begin
      ref_clk = 1'b1;
      #(ref_period * 0.5e9);
      ref_clk = 1'b0;
      #(ref_period * 0.5e9);
    end
  end

  initial begin
    #(enable_at * 1e9);
    en = 1'b1;
    $fdisplay(pll.edges_file, "enable = %.12e", $realtime * 1e-9);
  end

  // ---- Search record -------------------------------------------------------------

  // The record of the search is sampled in simulated time; the closed loop
  // writes its own samples.
  initial begin
    #(enable_at * 1e9);
    while (!done) begin
      if (pll.record_file != 0)
        $fdisplay(pll.record_file, "%.6e %.6f %0d 0", $realtime * 1e-9, pll.vcal, band);
      #10;
    end
  end

  // ---- Figures -----------------------------------------------------------------

  // The wait starts 1 ns late so that the plusargs, read by another initial
  // block at time 0, have set ref_period first.
  initial begin
    #1;
    #((enable_at + 40 * ref_period) * 1e9);
    $fatal(1, "model: the search gave no DONE within 40 REF cycles of enable");
  end

  always @(posedge done) begin
    #0.001;
    $display("search_band = %0d", band);
    $display("loop_band = %0d", pll.loop_band);
    $display("overload = %0d", pll.overload);
    $display("fout_mhz = %.5f", pll.fout / 1e6);
    $display("vctrl_lock_v = %.4f", pll.vctrl_lock);
    $display("vctrl_min_v = %.4f", pll.vctrl_min);
    $display("vctrl_max_v = %.4f", pll.vctrl_max);
    $display("ipr1_up_v = %.4f", pll.pump_current(pll.vctrl_lock, 1'b1, 1'b0) * pll.r1);
    $display("ipr1_dn_v = %.4f", -pll.pump_current(pll.vctrl_lock, 1'b0, 1'b1) * pll.r1);
    $fclose(pll.edges_file);
    if (pll.record_file != 0) $fclose(pll.record_file);
    $finish;
  end

endmodule

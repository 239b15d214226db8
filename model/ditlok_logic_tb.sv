// ---------------------------------------------------------------------------
// ditlok_logic_tb.sv -- self-checking bench of the band search
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module ditlok_logic_tb;

  localparam real REF_HALF   = 62.5;     // ns
  localparam real TARGET_HZ  = 64e6;
  localparam real COUNT_HZ   = 2e6;      // one count of the 500 ns window
  localparam int  SEARCH_REF = 24;       // REF cycles from EN to DONE

  logic ref_clk   = 1'b0;
  logic ref_run   = 1'b1;
  logic en        = 1'b0;
  logic en_powerup = 1'b1;

  logic       vco_clk, cal, rstb, done;
  logic [3:0] band;
  logic       vco_clk_p, cal_p, rstb_p, done_p;
  logic [3:0] band_p;

  int failures = 0;
  int x_outputs = 0;
  int checks = 0;

  ditlok_model dut (
    .ref_clk (ref_clk), .en (en), .vco_clk (vco_clk),
    .cal (cal), .rstb (rstb), .done (done), .band (band)
  );

  // EN high from the first instant, with no reset
  ditlok_model powerup (
    .ref_clk (ref_clk), .en (en_powerup), .vco_clk (vco_clk_p),
    .cal (cal_p), .rstb (rstb_p), .done (done_p), .band (band_p)
  );

  // ---- Reference ------------------------------------------------------------------

  initial begin
    #10;
    forever begin
      if (ref_run) ref_clk = 1'b1;
      #(REF_HALF);
      ref_clk = 1'b0;
      #(REF_HALF);
    end
  end

  // ---- Tables and checks -----------------------------------------------------------

  real table_hz [16];

  // Each band 70 MHz/V about its frequency at VCAL.
  task automatic load_table(input real first_hz, input real step_hz);
    int code;
    for (code = 0; code < 16; code++) begin
      table_hz[code] = first_hz + step_hz * code;
      dut.band_points[code] = 2;
      dut.band_v[code * dut.MAX_POINTS]     = 0.7;
      dut.band_v[code * dut.MAX_POINTS + 1] = 0.9;
      dut.band_f[code * dut.MAX_POINTS]     = table_hz[code] - 7e6;
      dut.band_f[code * dut.MAX_POINTS + 1] = table_hz[code] + 7e6;
    end
  endtask

  // Bands placed so that exactly one holds 64 MHz with no doubtful count:
  // that band counts at most 32, the next at least 33.
  task automatic place_target(input int code);
    load_table(63.0e6 - 3.6e6 * code, 3.6e6);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t = %0.1f ns, band %b, done %b, cal %b, rstb %b)",
               what, $realtime, band, done, cal, rstb);
    end
  endtask

  function automatic int unknown_bits();
    logic [7:0] outputs;
    int k, n;
    outputs = {cal, rstb, band, done, dut.count_en};
    n = 0;
    for (k = 0; k < 8; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check_reset_state(input string what);
    check(cal === 1'b1 && rstb === 1'b0 && done === 1'b0 && band === 4'b1000
          && dut.count_en === 1'b0, what);
  endtask

  // The search's promise: a band that counted 32 or less runs below 66 MHz,
  // and one that counted over 32 runs above 64 MHz.
  function automatic bit band_holds_target(input int code);
    bit below, above;
    below = (code == 0)  || table_hz[code] < TARGET_HZ + COUNT_HZ;
    above = (code == 15) || table_hz[code + 1] > TARGET_HZ;
    return below && above;
  endfunction

  task automatic start_search(input real start_phase);
    dut.start_phase = start_phase;
    en = 1'b0;
    repeat (2) @(posedge ref_clk);
    en = 1'b1;
  endtask

  task automatic wait_done(output int cycles);
    cycles = 0;
    while (!done && cycles < 40) begin
      @(posedge ref_clk);
      cycles++;
    end
    #1;
  endtask

  task automatic run_search(input real start_phase, output int cycles);
    start_search(start_phase);
    wait_done(cycles);
  endtask

  // ---- Cases ------------------------------------------------------------------------

  int code, cycles, phase_step, seen_low, seen_high, picked;

  initial begin
    dut.vcal          = 0.8;
    dut.start_delay   = 8e-9;
    dut.start_phase   = 0.0;
    dut.loop_stop     = 0.0;
    powerup.vcal        = 0.8;
    powerup.start_delay = 8e-9;
    powerup.start_phase = 0.0;
    powerup.loop_stop   = 0.0;
    place_target(8);
    for (code = 0; code < 16; code++) begin
      powerup.band_points[code] = 2;
      powerup.band_v[code * powerup.MAX_POINTS]     = 0.7;
      powerup.band_v[code * powerup.MAX_POINTS + 1] = 0.9;
      powerup.band_f[code * powerup.MAX_POINTS]     = dut.band_f[code * dut.MAX_POINTS];
      powerup.band_f[code * powerup.MAX_POINTS + 1] = dut.band_f[code * dut.MAX_POINTS + 1];
    end

    // Reset: EN low from power-up. With EN never falling, the reset takes
    // hold at the first REF edge, so the outputs are read after two.
    repeat (2) @(posedge ref_clk);
    #1;
    x_outputs = unknown_bits();
    check_reset_state("reset state with EN low");

    // 64 MHz in every band, at eight start phases each
    for (code = 0; code < 16; code++) begin
      place_target(code);
      for (phase_step = 0; phase_step < 8; phase_step++) begin
        run_search(phase_step / 8.0, cycles);
        check(done === 1'b1, $sformatf("DONE for 64 MHz in band %0d", code));
        check(band === code[3:0], $sformatf("band %0d found at start phase %0d/8", code, phase_step));
        check(cycles == SEARCH_REF, $sformatf("DONE %0d REF cycles after EN, not %0d", cycles, SEARCH_REF));
        check(cal === 1'b0 && rstb === 1'b1 && dut.count_en === 1'b0,
              $sformatf("CAL low, RSTB high, counter off after band %0d", code));
        check(unknown_bits() == 0, "no unknown output after the search");
        @(posedge ref_clk);
        #1;
        check(band === code[3:0] && done === 1'b1, "band and DONE held after the search");
      end
    end

    // Doubtful count: the band above 64 MHz runs at 65 MHz and counts 32 or
    // 33 by its start phase. Either band keeps the promise.
    load_table(63.2e6 - 1.8e6 * 8, 1.8e6);
    seen_low = 0;
    seen_high = 0;
    for (phase_step = 0; phase_step < 16; phase_step++) begin
      run_search(phase_step / 16.0, cycles);
      picked = band;
      check(done === 1'b1 && band_holds_target(picked),
            $sformatf("band %0d keeps the count promise at start phase %0d/16", picked, phase_step));
      if (picked == 8) seen_low++;
      if (picked == 9) seen_high++;
    end
    $display("doubtful_band_8_runs = %0d", seen_low);
    $display("doubtful_band_9_runs = %0d", seen_high);

    // EN dropped in the middle of a search, then raised again
    place_target(5);
    start_search(0.3);
    repeat (11) @(posedge ref_clk);
    #20;
    en = 1'b0;
    #1;
    check_reset_state("reset state at once when EN drops during the search");
    check(unknown_bits() == 0, "no unknown output after EN drops");
    repeat (3) @(posedge ref_clk);
    #1;
    check_reset_state("reset state held while EN is low");
    run_search(0.3, cycles);
    check(done === 1'b1 && band === 4'd5, "band 5 after EN is raised again");
    check(cycles == SEARCH_REF, "a full search after EN is raised again");

    // Outside every band: the search ends at an end code with DONE high and
    // no flag, as the datasheet states.
    load_table(66.5e6, 2.5e6);
    run_search(0.0, cycles);
    check(done === 1'b1 && band === 4'd0, "code 0 with DONE when every band is above 64 MHz");
    load_table(20.0e6, 2.5e6);
    run_search(0.0, cycles);
    check(done === 1'b1 && band === 4'd15, "code 15 with DONE when every band is below 64 MHz");

    // A 0.5 us REF gap inside the first count window: the window stretches,
    // the first trial counts too many and the search ends one band low. The
    // datasheet requires REF to run through the search.
    place_target(8);
    start_search(0.0);
    @(posedge dut.search.gate);
    #100;
    ref_run = 1'b0;
    #500;
    ref_run = 1'b1;
    wait_done(cycles);
    check(done === 1'b1 && band === 4'd7, "band 7 with DONE after a 0.5 us REF gap in the first window");

    // EN high from power-up: no edge of EN ever resets the search, so every
    // output stays unknown. The datasheet requires EN low at power-up. One
    // drop of EN clears it.
    check(cal_p === 1'bx && rstb_p === 1'bx && band_p === 4'bxxxx && done_p === 1'bx,
          "outputs unknown with EN high from power-up");
    en_powerup = 1'b0;
    #1;
    check(cal_p === 1'b1 && rstb_p === 1'b0 && done_p === 1'b0 && band_p === 4'b1000,
          "reset state once EN drops after a power-up with EN high");
    repeat (2) @(posedge ref_clk);
    en_powerup = 1'b1;
    cycles = 0;
    while (done_p !== 1'b1 && cycles < 40) begin
      @(posedge ref_clk);
      cycles++;
    end
    #1;
    check(done_p === 1'b1 && band_p === 4'd8, "band 8 after EN is dropped and raised");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  initial begin
    #2e6;
    $display("FAIL the bench did not finish within 2 ms");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule

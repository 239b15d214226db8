// ---------------------------------------------------------------------------
// ditlok_model.sv -- event-driven real-number model of the PLL
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module ditlok_model (
  input  logic       ref_clk,
  input  logic       en,
  output logic       vco_clk,
  output logic       cal,
  output logic       rstb,
  output logic       done,
  output logic [3:0] band
);

  // ---- Block parameters --------------------------------------------------------

  localparam int MAX_POINTS = 128;

  real r1, c1, c2;                      // ohm, F
  real vcal;                            // V, held on VCTRL during the search
  real reset_delay;                     // s, PFD reset pulse
  real release_delay;                   // s, REF edge to PFD and divider release
  real start_delay;                     // s, EN to the VCO's first edge
  real start_phase;                     // cycles, VCO phase at its first edge

  int  pump_points;
  real pump_v  [MAX_POINTS];
  real pump_up [MAX_POINTS];            // A into VCTRL with UP on
  real pump_dn [MAX_POINTS];            // A out of VCTRL with DN on

  int  band_points [16];
  real band_v [16 * MAX_POINTS];        // V, MAX_POINTS a code
  real band_f [16 * MAX_POINTS];        // Hz

  int  forced_band  = -1;               // band of the transistor run, or -1
  real loop_stop    = 0.0;              // s; 0 leaves the loop open
  int  edges_file   = 0;
  int  record_file  = 0;
  real record_step  = 10e-9;

  // ---- Band search ---------------------------------------------------------------

  logic count_en;

  ditlok_bandcal search (
    .ref_clk  (ref_clk),
    .vco_clk  (vco_clk),
    .en       (en),
    .cal      (cal),
    .rstb     (rstb),
    .band     (band),
    .done     (done),
    .count_en (count_en)
  );

  // ---- Tables ----------------------------------------------------------------------

  // Piecewise-linear in the control voltage, with the end segments carried on.
  function automatic int band_segment(input int code, input real v);
    int k;
    for (k = 0; k < band_points[code] - 2; k++)
      if (v < band_v[code * MAX_POINTS + k + 1]) return k;
    return band_points[code] - 2;
  endfunction

  function automatic real band_slope(input int code, input real v);
    int k;
    k = code * MAX_POINTS + band_segment(code, v);
    return (band_f[k + 1] - band_f[k]) / (band_v[k + 1] - band_v[k]);
  endfunction

  function automatic real band_intercept(input int code, input real v);
    int k;
    k = code * MAX_POINTS + band_segment(code, v);
    return band_f[k] - band_slope(code, v) * band_v[k];
  endfunction

  function automatic real band_frequency(input int code, input real v);
    return band_intercept(code, v) + band_slope(code, v) * v;
  endfunction

  function automatic real pump_current(input real v, input logic up, input logic dn);
    int  k;
    real w, i_up, i_dn;
    for (k = 0; k < pump_points - 2; k++)
      if (v < pump_v[k + 1]) break;
    w = (v - pump_v[k]) / (pump_v[k + 1] - pump_v[k]);
    i_up = pump_up[k] + w * (pump_up[k + 1] - pump_up[k]);
    i_dn = pump_dn[k] + w * (pump_dn[k + 1] - pump_dn[k]);
    return (up ? i_up : 0.0) - (dn ? i_dn : 0.0);
  endfunction

  // ---- Parameter file ------------------------------------------------------------

  // Lines of "name value" and table rows "pump V IUP IDN", "band CODE V F".
  task automatic load_parameters(input string path);
    int    file, code, status, line;
    string name;
    real   a, b, c;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    pump_points = 0;
    for (code = 0; code < 16; code++) band_points[code] = 0;
    line = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%s", name);
      if (status != 1) break;
      line++;
      if (name == "pump") begin
        if ($fscanf(file, "%f %f %f", a, b, c) != 3) $fatal(1, "model: %s: pump row %0d", path, line);
        if (pump_points == MAX_POINTS) $fatal(1, "model: %s: too many pump rows", path);
        pump_v[pump_points] = a; pump_up[pump_points] = b; pump_dn[pump_points] = c;
        pump_points++;
      end else if (name == "band") begin
        if ($fscanf(file, "%d %f %f", code, a, b) != 3) $fatal(1, "model: %s: band row %0d", path, line);
        if (code < 0 || code > 15) $fatal(1, "model: %s: band code %0d", path, code);
        if (band_points[code] == MAX_POINTS) $fatal(1, "model: %s: too many rows for band %0d", path, code);
        band_v[code * MAX_POINTS + band_points[code]] = a;
        band_f[code * MAX_POINTS + band_points[code]] = b;
        band_points[code]++;
      end else begin
        if ($fscanf(file, "%f", a) != 1) $fatal(1, "model: %s: no value for %s", path, name);
        if      (name == "r1")            r1            = a;
        else if (name == "c1")            c1            = a;
        else if (name == "c2")            c2            = a;
        else if (name == "vcal")          vcal          = a;
        else if (name == "reset_delay")   reset_delay   = a;
        else if (name == "release_delay") release_delay = a;
        else if (name == "start_delay")   start_delay   = a;
        else if (name == "start_phase")   start_phase   = a;
        else if (name == "forced_band")   forced_band   = $rtoi(a);
        else $fatal(1, "model: %s: unknown parameter %s", path, name);
      end
    end
    $fclose(file);
    check_parameters(path);
  endtask

  task automatic check_parameters(input string path);
    int code, k;
    if (!(r1 > 0.0 && c1 > 0.0 && c2 > 0.0)) $fatal(1, "model: %s: R1, C1 or C2 missing", path);
    if (!(vcal > 0.0)) $fatal(1, "model: %s: no vcal", path);
    if (pump_points < 2) $fatal(1, "model: %s: fewer than two pump rows", path);
    for (k = 1; k < pump_points; k++)
      if (pump_v[k] <= pump_v[k - 1]) $fatal(1, "model: %s: pump rows out of order", path);
    for (code = 0; code < 16; code++) begin
      if (band_points[code] < 2) $fatal(1, "model: %s: band %0d has fewer than two rows", path, code);
      for (k = code * MAX_POINTS + 1; k < code * MAX_POINTS + band_points[code]; k++)
        if (band_v[k] <= band_v[k - 1] || band_f[k] <= band_f[k - 1])
          $fatal(1, "model: %s: band %0d does not rise with VCTRL", path, code);
    end
  endtask

  // ---- Oscillator during the search ------------------------------------------------

  // VCTRL sits at VCAL, so each band runs at its own fixed frequency. A band
  // change takes effect from the next half cycle.
  real phase;                           // cycles; rising edges at whole numbers
  real phase_time;                      // s, time at which phase holds

  initial vco_clk = 1'b0;

  always @(posedge en) begin : oscillator
    real next_half;
    vco_clk    = 1'b0;
    #(start_delay * 1e9);
    phase      = start_phase;
    phase_time = $realtime * 1e-9;
    vco_clk    = ($floor(phase) == phase) ? 1'b1 : 1'b0;
    while (en && !done) begin
      next_half = $floor(phase * 2.0 + 1e-9) / 2.0 + 0.5;
      #((next_half - phase) / band_frequency(band, vcal) * 1e9);
      if (!en || done) disable oscillator;
      phase      = next_half;
      phase_time = $realtime * 1e-9;
      vco_clk    = ($floor(phase) == phase) ? 1'b1 : 1'b0;
    end
  end

  always @(negedge en) vco_clk = 1'b0;

  // ---- Filter and phase between events --------------------------------------------

  // C2 holds VCTRL (v2) and R1 in series with C1 (v1) hangs from it. With a
  // constant pump current the charge on C1 + C2 grows linearly and the
  // difference v2 - v1 relaxes with tau = R1 C1 C2 / (C1 + C2), so both
  // voltages and the VCO phase have closed forms over any interval.
  real v1, v2;

  function automatic real phase_gain(input real dt, input real current, input int code);
    real total, tau, d0, d_end, mean0, v_integral, slope;
    total = c1 + c2;
    tau   = r1 * c1 * c2 / total;
    d0    = v2 - v1;
    d_end = current * r1 * c1 / total;
    mean0 = (c1 * v1 + c2 * v2) / total;
    v_integral = mean0 * dt + current * dt * dt / (2.0 * total)
               + (c1 / total) * (d_end * dt + (d0 - d_end) * tau * (1.0 - $exp(-dt / tau)));
    slope = band_slope(code, v2);
    return band_intercept(code, v2) * dt + slope * v_integral;
  endfunction

  task automatic advance(input real dt, input real current, input int code);
    real total, tau, d0, d_end, d, mean;
    phase = phase + phase_gain(dt, current, code);
    total = c1 + c2;
    tau   = r1 * c1 * c2 / total;
    d0    = v2 - v1;
    d_end = current * r1 * c1 / total;
    d     = d_end + (d0 - d_end) * $exp(-dt / tau);
    mean  = (c1 * v1 + c2 * v2) / total + current * dt / total;
    v2    = mean + d * c1 / total;
    v1    = mean - d * c2 / total;
  endtask

  // Time until the phase gains a given number of cycles, or -1 if not within
  // the limit. The gain rises monotonically, so bisection always closes.
  function automatic real time_to_phase(input real cycles, input real limit,
                                        input real current, input int code);
    real low, high, middle;
    int  k;
    if (phase_gain(limit, current, code) < cycles) return -1.0;
    low  = 0.0;
    high = limit;
    for (k = 0; k < 80 && high - low > 1e-16; k++) begin
      middle = (low + high) / 2.0;
      if (phase_gain(middle, current, code) < cycles) low = middle;
      else                                           high = middle;
    end
    return high;
  endfunction

  // ---- Closed loop -------------------------------------------------------------------

  real ref_period = 125e-9;
  real ref_first;                       // s, first REF edge after enable
  real enable_time;
  real done_time;
  int  loop_band;

  real lock_v2_sum;
  int  lock_v2_count;
  real lock_phase_start, lock_time_start;
  real fout, vctrl_lock, vctrl_min, vctrl_max;
  logic overload = 1'b0;

  always @(posedge en) enable_time = $realtime * 1e-9;

  always @(posedge ref_clk)
    if (en && edges_file != 0 && !done) $fdisplay(edges_file, "ref = %.12e", $realtime * 1e-9);

  always @(posedge done)
    if (loop_stop > 0.0) begin
      done_time = $realtime * 1e-9;
      run_loop();
    end

  task automatic run_loop();
    real  t, next_ref, release_time, reset_at, target, dt, limit, current, next_record;
    logic up, dn;
    int   window_start_ref, refs_after;

    loop_band = (forced_band >= 0) ? forced_band : band;

    // Release: PFD and divider leave reset together. The divider's first
    // rising edge is the eighth VCO edge after it.
    release_time = done_time + release_delay;
    t       = phase_time;
    v1      = vcal;
    v2      = vcal;
    advance(release_time - t, 0.0, loop_band);
    t        = release_time;
    target   = $floor(phase + 1e-12) + 8.0;
    next_ref = done_time + ref_period;
    up       = 1'b0;
    dn       = 1'b0;
    reset_at = -1.0;
    vctrl_min = v2;
    vctrl_max = v2;
    lock_v2_sum   = 0.0;
    lock_v2_count = 0;
    refs_after    = 0;
    window_start_ref = $rtoi($floor((loop_stop - done_time) / ref_period + 1e-9)) - 16;
    next_record = t;

    if (edges_file != 0) $fdisplay(edges_file, "release = %.12e", release_time);

    while (t < loop_stop) begin
      current = pump_current(v2, up, dn);
      limit   = next_ref;
      if (reset_at > 0.0 && reset_at < limit) limit = reset_at;
      if (loop_stop < limit) limit = loop_stop;
      if (record_file != 0 && next_record < limit) limit = next_record;

      dt = time_to_phase(target - phase, limit - t, current, loop_band);
      if (dt >= 0.0) begin
        advance(dt, current, loop_band);
        t     = t + dt;
        phase = target;
        target = target + 8.0;
        if (edges_file != 0) $fdisplay(edges_file, "div = %.12e", t);
        dn = 1'b1;
        if (up) reset_at = t + reset_delay;
      end else begin
        advance(limit - t, current, loop_band);
        t = limit;
        if (reset_at > 0.0 && t >= reset_at) begin
          up = 1'b0;
          dn = 1'b0;
          reset_at = -1.0;
        end
        if (record_file != 0 && t >= next_record) begin
          $fdisplay(record_file, "%.6e %.6f %0d 1", t, v2, loop_band);
          next_record = next_record + record_step;
        end
        if (t >= next_ref && t < loop_stop) begin
          refs_after++;
          if (edges_file != 0) $fdisplay(edges_file, "ref = %.12e", t);
          if (refs_after == window_start_ref) begin
            lock_phase_start = phase;
            lock_time_start  = t;
          end
          if (refs_after > window_start_ref) begin
            lock_v2_sum   = lock_v2_sum + v2;
            lock_v2_count = lock_v2_count + 1;
          end
          up = 1'b1;
          if (dn) reset_at = t + reset_delay;
          next_ref = next_ref + ref_period;
        end
      end
      if (v2 < vctrl_min) vctrl_min = v2;
      if (v2 > vctrl_max) vctrl_max = v2;

      // The tables end 0.3 V outside the pump's swept range, so the run
      // stops there as an overload instead of carrying the lines on.
      if (v2 < pump_v[0] - 0.3 || v2 > pump_v[pump_points - 1] + 0.3) begin
        overload = 1'b1;
        vctrl_lock = v2;
        fout = band_frequency(loop_band, v2);
        if (edges_file != 0) $fdisplay(edges_file, "stop = %.12e", t);
        return;
      end
    end

    if (lock_v2_count == 0) $fatal(1, "model: the run ends before its last 16 reference cycles");
    vctrl_lock = lock_v2_sum / lock_v2_count;
    fout       = (phase - lock_phase_start) / (t - lock_time_start);
    if (edges_file != 0) $fdisplay(edges_file, "stop = %.12e", loop_stop);
  endtask

endmodule

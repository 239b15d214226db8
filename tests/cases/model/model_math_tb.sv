// ---------------------------------------------------------------------------
// model_math_tb.sv -- known answers of the model's filter and phase
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_math_tb;

  logic ref_clk = 1'b0, en = 1'b0;
  logic vco_clk, cal, rstb, done;
  logic [3:0] band;

  ditlok_model pll (.ref_clk(ref_clk), .en(en), .vco_clk(vco_clk), .cal(cal),
                    .rstb(rstb), .done(done), .band(band));

  real charge, tau, dt, gain, expected;
  int  code;

  task automatic report(input string name, input real value);
    $display("%s = %.9e", name, value);
  endtask

  initial begin
    pll.r1 = 40e3;
    pll.c1 = 40e-12;
    pll.c2 = 4e-12;
    for (code = 0; code < 16; code++) begin
      pll.band_points[code] = 3;
      pll.band_v[code * pll.MAX_POINTS]     = 0.6;
      pll.band_v[code * pll.MAX_POINTS + 1] = 0.8;
      pll.band_v[code * pll.MAX_POINTS + 2] = 1.0;
      pll.band_f[code * pll.MAX_POINTS]     = 50e6 + 2e6 * code;
      pll.band_f[code * pll.MAX_POINTS + 1] = 64e6 + 2e6 * code;
      pll.band_f[code * pll.MAX_POINTS + 2] = 70e6 + 2e6 * code;
    end
    pll.pump_points = 2;
    pll.pump_v[0] = 0.4;  pll.pump_up[0] = 4e-6; pll.pump_dn[0] = 6e-6;
    pll.pump_v[1] = 1.2;  pll.pump_up[1] = 6e-6; pll.pump_dn[1] = 4e-6;
    tau = pll.r1 * pll.c1 * pll.c2 / (pll.c1 + pll.c2);
    report("tau", tau);

    // 5 uA for 10 ns from rest at 0.8 V
    pll.v1 = 0.8; pll.v2 = 0.8; pll.phase = 0.0;
    pll.advance(10e-9, 5e-6, 8);
    report("charge_step", pll.c1 * (pll.v1 - 0.8) + pll.c2 * (pll.v2 - 0.8));
    report("v2_step", pll.v2);
    report("v1_step", pll.v1);

    // Long pump: the difference settles at I R1 C1 / (C1 + C2)
    pll.v1 = 0.8; pll.v2 = 0.8;
    pll.advance(50 * tau, 5e-6, 8);
    report("difference_settled", pll.v2 - pll.v1);

    // No pump: both plates meet at the charge-weighted mean
    pll.v1 = 0.7; pll.v2 = 0.9;
    pll.advance(50 * tau, 0.0, 8);
    report("v1_rest", pll.v1);
    report("v2_rest", pll.v2);

    // Phase at a fixed VCTRL, band 8 at 0.8 V and on its upper segment
    pll.v1 = 0.8; pll.v2 = 0.8; pll.phase = 0.0;
    report("phase_fixed", pll.phase_gain(1e-6, 0.0, 8));
    pll.v1 = 0.9; pll.v2 = 0.9;
    report("phase_upper", pll.phase_gain(1e-6, 0.0, 8));
    report("pump_up", pll.pump_current(0.6, 1'b1, 1'b0));
    report("pump_down", pll.pump_current(0.6, 1'b0, 1'b1));
    report("pump_both", pll.pump_current(0.6, 1'b1, 1'b1));

    // Time for eight cycles, and its inverse
    pll.v1 = 0.8; pll.v2 = 0.8;
    dt = pll.time_to_phase(8.0, 1e-6, 5e-6, 8);
    report("eight_cycles", dt);
    report("gain_back", pll.phase_gain(dt, 5e-6, 8));
    report("beyond_limit", pll.time_to_phase(8.0, 50e-9, 0.0, 8));
    $finish;
  end

endmodule

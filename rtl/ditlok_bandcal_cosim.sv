// ---------------------------------------------------------------------------
// ditlok_bandcal_cosim.sv -- band search packed for ngspice d_cosim
// ---------------------------------------------------------------------------

// vlnggen orders ports by itself, so the search is seen through one input
// vector and one output vector. d_cosim maps the first node of each list to
// the most significant bit.
module ditlok_bandcal_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);

  ditlok_bandcal search (
    .ref_clk  (in[2]),
    .vco_clk  (in[1]),
    .en       (in[0]),
    .cal      (out[7]),
    .rstb     (out[6]),
    .band     (out[5:2]),
    .done     (out[1]),
    .count_en (out[0])
  );

endmodule

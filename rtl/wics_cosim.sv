// ==============================================================================
// wics_cosim.sv
// Controller wrapper for the ngspice d_cosim model
// ==============================================================================

// vlnggen sorts ports by their C++ type, and its shim shifts a 32-bit int, so
// a vector wider than 32 bits loses its upper bits. The 51 outputs are
// therefore split into two vectors of 17 to 32 bits, which keep the order
// declared here: {out_high, out_low} reads MSB first as the subcircuit lists
// its output nodes.
module wics_cosim (
  input  logic [2:0]  pins_in,
  output logic [20:0] out_high,
  output logic [29:0] out_low
);

  logic       track;
  logic       pre_en;
  logic [9:0] p_a;
  logic [8:0] p_b;
  logic [9:0] n_a;
  logic [8:0] n_b;
  logic [9:0] data;
  logic       valid;

  wics_controller controller (
    .clk    (pins_in[2]),
    .rst_n  (pins_in[1]),
    .cmp    (pins_in[0]),
    .track  (track),
    .pre_en (pre_en),
    .p_a    (p_a),
    .p_b    (p_b),
    .n_a    (n_a),
    .n_b    (n_b),
    .data   (data),
    .valid  (valid)
  );

  assign out_high = {track, pre_en, p_a, p_b};
  assign out_low  = {n_a, n_b, data, valid};

endmodule

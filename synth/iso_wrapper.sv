// ----------------------------------------------------------------------------
// iso_wrapper.sv  Isolation wrapper mapped onto the written cells
// ----------------------------------------------------------------------------
// The design holds no latch: dfflibmap matches a latch output only where its
// function is the bare state name (IQ), and the written cells give "(IQ)".
module iso_wrapper (
  input  logic       sleep,
  input  logic [3:0] data,
  input  logic [1:0] mask,
  output logic [1:0] low_clamp,
  output logic [1:0] high_clamp,
  output logic       any,
  output logic       parity,
  output logic       awake
);
  assign awake = ~sleep;

  // Clamps
  assign low_clamp  = data[1:0] & {2{awake}};
  assign high_clamp = data[3:2] | {2{sleep}};

  // Status
  assign any    = awake & ((data[0] & mask[0]) | (data[1] & mask[1]));
  assign parity = awake & (^data);
endmodule

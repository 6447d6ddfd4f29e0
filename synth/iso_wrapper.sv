// ----------------------------------------------------------------------------
// iso_wrapper.sv  Isolation wrapper mapped onto the written cells
// ----------------------------------------------------------------------------
module iso_wrapper (
  input  logic       sleep,
  input  logic       capture,
  input  logic [3:0] data,
  input  logic [1:0] mask,
  output logic [1:0] low_clamp,
  output logic [1:0] high_clamp,
  output logic       any,
  output logic       parity,
  output logic       awake,
  output logic       held
);
  assign awake = ~sleep;

  // Clamps
  assign low_clamp  = data[1:0] & {2{awake}};
  assign high_clamp = data[3:2] | {2{sleep}};

  // Status
  assign any    = awake & ((data[0] & mask[0]) | (data[1] & mask[1]));
  assign parity = awake & (^data);

  // Copy of data[0], held while capture is low
  always_latch
    if (capture) held = data[0];
endmodule

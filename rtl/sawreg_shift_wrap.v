// d_cosim shell of sawreg_shift, built by ngspice vlnggen
// vlnggen maps ports in the order of Verilator's class members, which lists narrow ports
// first, and its shim tests output bits with an int shift, so bit 31 and up of a wider vector
// read wrong. We therefore pass one input vector and split the outputs into the loop state
// (3 bits) and EN (32 bits), declared in the order Verilator lists them.

module sawreg_shift_wrap (
  input  wire [2:0]  d_in,
  output wire [2:0]  d_state,
  output wire [31:0] d_en
);

  sawreg_shift core (
    .rst_n (d_in[2]),
    .up    (d_in[1]),
    .ckr   (d_in[0]),
    .en    (d_en),
    .phase (d_state[1:0]),
    .dir   (d_state[2])
  );

endmodule

// Unknown output bits of sawreg_shift under RST_N from time 0, in Icarus Verilog

module sawreg_shift_reset_tb;

  localparam int UNITS = 32;
  localparam int PHASE_BITS = 2;

  logic ckr = 1'b0;
  logic rst_n;
  logic up;

  logic [UNITS-1:0]      en;
  logic [PHASE_BITS-1:0] phase;
  logic                  dir;

  int unknown = 0;
  int checked = 0;

  sawreg_shift #(.UNITS(UNITS)) dut (
    .ckr   (ckr),
    .rst_n (rst_n),
    .up    (up),
    .en    (en),
    .phase (phase),
    .dir   (dir)
  );

  function automatic void count_unknown(logic [UNITS+PHASE_BITS:0] bits);
    for (int i = 0; i < $bits(bits); i++) begin
      checked++;
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown++;
    end
  endfunction

  initial begin
    // Assert RST_N after #0, so that every always_ff already waits on its edge. The language
    // leaves the order of the processes at time 0 open, and a flip-flop that starts late would
    // miss the edge.
    #0 rst_n = 1'b0;

    // UP stays unknown under reset
    #2 count_unknown({en, phase, dir});

    // Release, then two decisions past the synchroniser
    #1 rst_n = 1'b1;
    up = 1'b1;
    repeat (4) begin
      #1 ckr = 1'b1;
      #1 ckr = 1'b0;
    end
    count_unknown({en, phase, dir});

    $display("unknown_outputs = %0d", unknown);
    $display("bits_checked = %0d", checked);
    $finish;
  end

endmodule

// This is the integral path of the loop, a thermometer register of 32 units clocked on CKR.
// Each CKR edge takes one comparator decision, and DECISIONS agreeing decisions in a row move
// the code one unit up (UP) or down (DN), saturating at 0 and 32 units, after which a new run
// starts. The run is held as the stored decision (dir) and the count of agreeing decisions
// stored so far (phase), and both are outputs so that a testbench can read the whole state.

module sawreg_shift #(
  parameter int DECISIONS = 4,
  parameter int UNITS = 32,
  localparam int PHASE_BITS = (DECISIONS > 1) ? $clog2(DECISIONS) : 1
) (
  input  logic                  ckr,
  input  logic                  rst_n,
  input  logic                  up,
  output logic [UNITS-1:0]      en,
  output logic [PHASE_BITS-1:0] phase,
  output logic                  dir
);

  localparam logic [PHASE_BITS-1:0] LAST = PHASE_BITS'(DECISIONS - 1);

  // Reset synchroniser
  // RST_N clears both stages at once, and its release reaches the register two CKR edges
  // later, so the release never races a CKR edge at the register's own flip-flops.
  logic [1:0] sync;
  logic       core_rst_n;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign core_rst_n = sync[1];

  // Next states for either decision
  // Both candidates depend on the stored state alone. UP only selects between them, so its
  // path to the D pins is one buffer and one mux and it never enters the agreement logic.
  logic                  run_up, run_dn;
  logic                  step_up, step_dn;
  logic [UNITS-1:0]      en_up, en_dn;
  logic [PHASE_BITS-1:0] phase_up, phase_dn;

  assign run_up = (phase != '0) && dir;
  assign run_dn = (phase != '0) && !dir;

  assign step_up = run_up ? (phase == LAST) : (DECISIONS == 1);
  assign step_dn = run_dn ? (phase == LAST) : (DECISIONS == 1);

  assign en_up = step_up ? {en[UNITS-2:0], 1'b1} : en;
  assign en_dn = step_dn ? {1'b0, en[UNITS-1:1]} : en;

  assign phase_up = step_up ? '0 : (run_up ? phase + 1'b1 : PHASE_BITS'(1));
  assign phase_dn = step_dn ? '0 : (run_dn ? phase + 1'b1 : PHASE_BITS'(1));

  // Decision mux and state
  logic [UNITS+PHASE_BITS:0] next;

  sawreg_shift_select #(.WIDTH(UNITS + PHASE_BITS + 1)) select (
    .up    (up),
    .if_up ({en_up, phase_up, 1'b1}),
    .if_dn ({en_dn, phase_dn, 1'b0}),
    .next  (next)
  );

  always_ff @(posedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) {en, phase, dir} <= '0;
    else             {en, phase, dir} <= next;
  end

endmodule


// Kept as its own module so that synthesis neither folds the hold case into clock enables nor
// merges UP into the agreement logic, either of which puts more than one mux behind UP.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module sawreg_shift_select #(
  parameter int WIDTH = 1
) (
  input  logic             up,
  input  logic [WIDTH-1:0] if_up,
  input  logic [WIDTH-1:0] if_dn,
  output logic [WIDTH-1:0] next
);

  assign next = up ? if_up : if_dn;

endmodule
/* verilator lint_on DECLFILENAME */

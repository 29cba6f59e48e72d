// Recovery test of the synthesised gb_ctrl
`timescale 1ns / 1ps
module tb_recover;
  logic CLK = 1'b1, RSTN = 1'b0, CMP = 1'b0;
  wire [4:0] TRIM;
  wire CAL, SKIP;

  gb_ctrl dut (.CLK(CLK), .RSTN(RSTN), .CMP(CMP),
               .\TRIM[4] (TRIM[4]), .\TRIM[3] (TRIM[3]), .\TRIM[2] (TRIM[2]), .\TRIM[1] (TRIM[1]), .\TRIM[0] (TRIM[0]),
               .CAL(CAL), .SKIP(SKIP));

  // flop names, written by benches/logic.py from the netlist
  `include "recover_map.svh"

  localparam int NSTATES = 1 << NREG;
  localparam int HOLD_EDGES = 8;
  localparam int RECOVER_EDGES = 3;

  logic legal [0:NSTATES-1];
  logic [NREG-1:0] found [0:NSTATES-1];
  integer head = 0, tail = 0, n_legal = 0, cases = 0, unrecovered = 0, held = 0;
  logic [NREG-1:0] start, now, released;

  // one registering edge: CLK falls, settles, rises again
  task automatic edge_once();
    #20 CLK = 1'b0;
    #20 CLK = 1'b1;
  endtask

  // load every flop with v: its D pins forced over one edge, the clock gate forced open
  task load(input logic [NREG-1:0] v);
    force_regs(v);
    edge_once();
    release_regs();
    #1;
  endtask

  task automatic mark(input logic [NREG-1:0] v);
    if (!legal[v]) begin
      legal[v] = 1'b1;
      found[tail] = v;
      tail++;
      n_legal++;
    end
  endtask

  // A case is unrecovered if the flops are not in a legal state within three edges, or if with
  // CMP = 0 SKIP is still high after eight edges (the hold of one calibration).
  task automatic run_case(input logic [NREG-1:0] v, input logic c);
    integer k, back, skip_free;
    load(v);
    CMP = c;
    back = legal[read_regs()] ? 0 : -1;
    skip_free = (SKIP === 1'b0) ? 0 : -1;
    for (k = 1; k <= HOLD_EDGES; k++) begin
      edge_once();
      if (back < 0 && legal[read_regs()]) back = k;
      if (skip_free < 0 && SKIP === 1'b0) skip_free = k;
    end
    cases++;
    if (back < 0 || back > RECOVER_EDGES || (!c && skip_free < 0)) begin
      unrecovered++;
      if (unrecovered <= 10)
        $display("tb_recover: from %b with CMP = %0d: legal after %0d edges, SKIP low after %0d edges",
                 v, c, back, skip_free);
    end
    if (!c && skip_free < 0) held++;
  endtask

  initial begin
    for (int i = 0; i < NSTATES; i++) legal[i] = 1'b0;

    // release from reset
    #10 RSTN = 1'b1;
    repeat (RELEASE_EDGES) edge_once();
    released = read_regs();
    if (released !== RELEASED) begin
      $display("tb_recover: after release the flops read %b, not %b", released, RELEASED);
      unrecovered++;
    end

    // find the legal states: those reachable from reset under any CMP sequence
    mark(RELEASED);
    while (head < tail) begin
      start = found[head];
      head++;
      for (int c = 0; c < 2; c++) begin
        load(start);
        CMP = c[0];
        edge_once();
        now = read_regs();
        if (^now === 1'bx) begin
          $display("tb_recover: unknown flop after %b with CMP = %0d", start, c);
          unrecovered++;
        end else mark(now);
      end
    end
    $display("tb_recover: %0d legal states", n_legal);

    // every state code with the other flops released and at mid code
    for (int s = 0; s < (1 << NSTATE); s++)
      for (int c = 0; c < 2; c++) run_case((RELEASED & ~STATE_MASK) | (NREG'(s) << STATE_LSB), c[0]);

    // every one-bit flip of every legal state
    for (int i = 0; i < n_legal; i++)
      for (int b = 0; b < NREG; b++)
        for (int c = 0; c < 2; c++) run_case(found[i] ^ (NREG'(1) << b), c[0]);

    $display("tb_recover: %0d cases, %0d held longer than one calibration", cases, held);
    $display("recovery_cases = %0d", cases);
    $display("unrecovered = %0d", unrecovered);
    $finish;
  end
endmodule

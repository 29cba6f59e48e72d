// Self-checking bench of gb_ctrl around the real-number model (model/gb_model.sv).
// One run is one comparator offset (+VOS=...): the model recovers from VOUT = 0.80 V, and at each CK
// falling edge (where gb_ctrl registers the decision) the bench checks the sequence:
//   SYNC  the first two edges after RSTN rises: the reset values (the reset synchroniser)
//   RUN   CAL and SKIP low, TRIM 10000, until two successive high decisions; then CAL and SKIP rise
//   CAL   CAL high for exactly six periods (one settle, five SAR decisions) with SKIP high
//   SET2  one more period with SKIP high and CAL low
//   REG   SKIP equals the decision registered at that edge; TRIM never changes again
// and that the final code is the one a successive approximation must find for this offset:
// the largest code whose threshold Vth(code) lies below zero (code 0 where none does).
// Prints `failures = N` (checks failed) and `checked_periods = N`.
`timescale 1ns / 1ps
module tb_ctrl;
  gb_model m ();

  localparam int SYNC_EDGES = 2;
  integer failures = 0, periods = 0, cal_len = 0, after_cal = -1, since_release = 0;
  logic [4:0] trim_final;
  logic prev_cmp = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 5) $display("tb_ctrl: FAIL at %0t ns, period %0d: %s", $time, periods, what);
  endtask

  function automatic logic [4:0] expected_code();
    logic [4:0] c;
    c = 5'd0;
    for (int k = 0; k < 32; k++) if (m.VOS + (real'(k) - 16.0 + m.SHIFT) * m.LSB < 0.0) c = k[4:0];
    return c;
  endfunction

  // checks just after each registering edge (CK falling), once the logic is out of reset;
  // after_cal counts the edges since the one at which CAL fell (0 there)
  always @(negedge m.RSTN) since_release = 0;

  always @(negedge m.CLK) if (m.RSTN) begin
    #1;
    periods++;
    since_release++;
    if (since_release <= SYNC_EDGES) begin                // still held by the synchroniser
      if (m.CAL || m.SKIP || m.TRIM !== 5'b10000) fail("outputs not at reset values before release");
    end else if (cal_len == 0 && !m.CAL) begin           // RUN
      if (m.SKIP) fail("SKIP high in RUN");
      if (m.TRIM !== 5'b10000) fail("TRIM not mid code in RUN");
      if (prev_cmp && m.CMP) fail("two high decisions without CAL");
      prev_cmp = m.CMP;
    end else if (m.CAL) begin                             // SET1 and SAR
      if (cal_len == 0 && !(prev_cmp && m.CMP)) fail("CAL without two successive high decisions");
      cal_len++;
      if (!m.SKIP) fail("SKIP low during CAL");
      if (cal_len > 6) fail("CAL longer than six periods");
      if (after_cal >= 0) fail("CAL again after calibration");
    end else begin                                        // SET2 and REG
      after_cal++;
      if (after_cal == 0) begin
        if (cal_len != 6) fail($sformatf("CAL lasted %0d periods, not six", cal_len));
        trim_final = m.TRIM;
        if (m.TRIM !== expected_code())
          fail($sformatf("final TRIM %b, the SAR must find %b", m.TRIM, expected_code()));
      end
      if (m.TRIM !== trim_final) fail("TRIM changed after calibration");
      if (after_cal <= 1 && !m.SKIP) fail("SKIP low before REG");
      if (after_cal >= 2 && m.SKIP !== m.CMP) fail("SKIP is not the registered decision in REG");
    end
  end

  final begin
    if (after_cal < 0) begin
      failures++;
      $display("tb_ctrl: FAIL: calibration never finished");
    end
    $display("checked_periods = %0d", periods);
    $display("failures = %0d", failures);
  end
endmodule

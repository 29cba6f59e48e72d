// gb_model: real-number model of the gemboost analog blocks around the logic gb_ctrl (RTL).
//
// Time advances in fixed steps of DT. Each step integrates the two state voltages:
//   photodiode and input:  C_PD dVIN/dt  = Isc - I0 ($exp(VIN/(n Vt)) - 1) - I_VIN
//   rail:                  C_OUT dVOUT/dt = -(I_LOAD + I_RAIL)              (between pump cycles)
// and the clock phase, which runs at f(VIN) (interpolated from the oscillator bench at VIN = v_f0..v_f3),
// ramped over T_SOFT after WAKE (the ss_ramp start). One CK period has four quarters (Q0..Q3):
//   Q0 start  a pump cycle, if the run bit latched in the previous Q3 is set:
//             dQ = C_EFF ((N+1) VIN - V_LOSS - VOUT) onto C_OUT; (N+1) dQ + Q_DRIVE taken from VIN
//             (a held period instead loses Q_REV, the reverse charge of the held pump)
//   Q2 start  CK rises: the comparator decides TAP - VREF > Vth(code), TAP = 2/3 VOUT + E_DIV,
//             Vth(code) = VOS + (code - 16 + SHIFT) LSB + noise; with CAL the input is VREF itself
//   Q3 start  CK falls: gb_ctrl registers the decision; the VIN-domain latch takes SKIP
// Wake and sleep, RAILOK and OVP are thresholds on VIN and VOUT with hysteresis; RSTN = WAKE & RAILOK.
// Every parameter is a plusarg (+name=value) so that the model command can give a corner's values;
// the defaults are first-cut typical figures.
`timescale 1ns / 1ps
`default_nettype none

module gb_model;
  // ---- parameters (plusargs) -----------------------------------------------------------------
  real DT = 10.0;            // ns, integration step
  real T_END = 3.0e6;        // ns, end of the run
  real VOC = 0.45;           // V, photodiode open-circuit voltage (final)
  real T_RAMP = 0.0;         // ns, ramp of Voc from 0 (0: light from dark in 10 us at VOC)
  real TEMP = 27.0;          // C
  real C_PD = 500e-12;       // F
  real C_OUT = 100e-12;      // F
  real I_LOAD = 100e-9;      // A
  real VOUT0 = 0.0;          // V, rail preset
  real VREF = 0.60;          // V
  real V_F0 = 0.25, V_F1 = 0.30, V_F2 = 0.38, V_F3 = 0.45;   // V, oscillator bench points
  real F0 = 50e3, F1 = 150e3, F2 = 350e3, F3 = 500e3;       // Hz, CK frequency there
  real T_SOFT = 50e3;        // ns, ss_ramp-start ramp
  real C_EFF = 0.9e-12;      // F, pump charge per cycle per volt of headroom (ideal 2C/N = 1 pF)
  real V_LOSS = 0.05;        // V, pump threshold losses referred to its open-circuit output
  real Q_DRIVE = 0.2e-12;    // C, charge the phase drivers take from VIN per pump cycle (parasitics)
  real Q_REV = 0.0;          // C, reverse charge per held period
  real I_VIN = 80e-9;        // A, VIN-domain quiescent current awake
  real I_SLEEP = 5e-9;       // A, asleep
  real I_RAIL = 55e-9;       // A, rail-domain overhead
  real V_WAKE = 0.30, V_SLEEP = 0.25;       // V
  real V_ROK_R = 0.80, V_ROK_F = 0.72;      // V, RAILOK rise and fall
  real V_OVP = 1.02;         // V
  real E_DIV = 0.0;          // V, divider error at TAP
  real VOS = 0.0;            // V, comparator offset at code 16 before the shift
  real LSB = 3.0e-3;         // V
  real SHIFT = 0.5;          // LSB, built-in shift
  real NOISE = 0.2e-3;       // V rms, comparator input noise (from .noise, an estimate)
  integer SEED = 1;

  // ---- state ---------------------------------------------------------------------------------
  real vin, vout, phase, t, f, ss_ramp;
  real q_in_total, q_load_total;
  logic wake, railok, ovp, run_bit;
  logic CLK, CMP;
  logic RSTN;
  wire [4:0] TRIM;
  wire CAL, SKIP;
  integer quarter, n_ck, n_fired;

  gb_ctrl u_ctrl (.CLK(CLK), .RSTN(RSTN), .CMP(CMP), .TRIM(TRIM), .CAL(CAL), .SKIP(SKIP));

  function automatic real nvt();
    return 1.3 * 8.617333e-5 * (TEMP + 273.15);
  endfunction

  function automatic real isc(input real voc);      // light-set short-circuit current
    return 5e-6 * ($exp(voc / nvt()) - 1.0) * $exp(-0.38 / nvt());
  endfunction

  function automatic real lerp(input real x, input real x0, input real y0, input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real f_osc(input real v);      // CK frequency at VIN = v, Hz
    if (v <= V_F0) return (v <= 0.0) ? 0.0 : F0 * v / V_F0;
    if (v <= V_F1) return lerp(v, V_F0, F0, V_F1, F1);
    if (v <= V_F2) return lerp(v, V_F1, F1, V_F2, F2);
    return lerp(v, V_F2, F2, V_F3, F3);
  endfunction

  function automatic real vth(input logic [4:0] code);
    return VOS + (real'(code) - 16.0 + SHIFT) * LSB;
  endfunction

  real noise_v;
  integer seed_v;

  task automatic decide();
    real vd;
    noise_v = NOISE * $dist_normal(seed_v, 0, 1000) / 1000.0;
    vd = CAL ? 0.0 : (2.0 / 3.0 * vout + E_DIV - VREF);
    CMP = (vd > vth(TRIM) + noise_v);
  endtask

  // ---- results, recorded during the run ------------------------------------------------------
  logic cal_seen = 0, in_win;
  real t_cal_rise = -1.0, t_cal_fall = -1.0, t_last_out = 0.0, t_first_in = -1.0, dev = 0.0;
  integer n_ck_last_out = 0, n_ck_cal_fall = 0;
  always @(negedge CAL) n_ck_cal_fall = n_ck;

  // ---- the run -------------------------------------------------------------------------------
  real voc_now, i_pd, dq;
  initial begin
    void'($value$plusargs("DT=%f", DT));        void'($value$plusargs("T_END=%f", T_END));
    void'($value$plusargs("VOC=%f", VOC));      void'($value$plusargs("T_RAMP=%f", T_RAMP));
    void'($value$plusargs("TEMP=%f", TEMP));    void'($value$plusargs("C_OUT=%f", C_OUT));
    void'($value$plusargs("I_LOAD=%f", I_LOAD)); void'($value$plusargs("VOUT0=%f", VOUT0));
    void'($value$plusargs("V_F0=%f", V_F0));    void'($value$plusargs("V_F1=%f", V_F1));
    void'($value$plusargs("V_F2=%f", V_F2));    void'($value$plusargs("V_F3=%f", V_F3));
    void'($value$plusargs("F0=%f", F0));        void'($value$plusargs("F1=%f", F1));
    void'($value$plusargs("F2=%f", F2));        void'($value$plusargs("F3=%f", F3));
    void'($value$plusargs("T_SOFT=%f", T_SOFT)); void'($value$plusargs("C_EFF=%f", C_EFF));
    void'($value$plusargs("V_LOSS=%f", V_LOSS)); void'($value$plusargs("Q_DRIVE=%f", Q_DRIVE));
    void'($value$plusargs("Q_REV=%f", Q_REV));  void'($value$plusargs("I_VIN=%f", I_VIN));
    void'($value$plusargs("I_SLEEP=%f", I_SLEEP)); void'($value$plusargs("I_RAIL=%f", I_RAIL));
    void'($value$plusargs("V_WAKE=%f", V_WAKE)); void'($value$plusargs("V_SLEEP=%f", V_SLEEP));
    void'($value$plusargs("V_ROK_R=%f", V_ROK_R)); void'($value$plusargs("V_ROK_F=%f", V_ROK_F));
    void'($value$plusargs("V_OVP=%f", V_OVP));  void'($value$plusargs("E_DIV=%f", E_DIV));
    void'($value$plusargs("VOS=%f", VOS));      void'($value$plusargs("LSB=%f", LSB));
    void'($value$plusargs("SHIFT=%f", SHIFT));  void'($value$plusargs("NOISE=%f", NOISE));
    void'($value$plusargs("SEED=%d", SEED));
    seed_v = SEED;
    vin = 0.0; vout = VOUT0; phase = 0.0; t = 0.0; ss_ramp = 0.0;
    wake = 0; railok = (VOUT0 > V_ROK_R); ovp = 0; run_bit = 1;
    CLK = 0; CMP = 0; RSTN = 0; quarter = 3; n_ck = 0; n_fired = 0;
    q_in_total = 0.0; q_load_total = 0.0;
    while (t < T_END) begin
      // photodiode: light from dark in 10 us, or Voc ramped from 0 over T_RAMP
      if (T_RAMP > 0.0) voc_now = (t >= T_RAMP) ? VOC : VOC * t / T_RAMP;
      else voc_now = VOC;
      i_pd = (T_RAMP > 0.0 || t >= 10e3) ? isc(voc_now) : isc(VOC) * t / 10e3;
      i_pd = i_pd - 5e-6 * $exp(-0.38 / nvt()) * ($exp(vin / nvt()) - 1.0);
      i_pd = i_pd - (wake ? I_VIN : I_SLEEP);
      vin = vin + i_pd * DT * 1e-9 / C_PD;
      if (vin < 0.0) vin = 0.0;
      // rail: load and overhead between pump cycles
      vout = vout - (I_LOAD + (vout > 0.3 ? I_RAIL : 0.0)) * DT * 1e-9 / C_OUT;
      if (vout < 0.0) vout = 0.0;
      q_load_total = q_load_total + I_LOAD * DT * 1e-9;
      // thresholds with hysteresis
      if (!wake && vin > V_WAKE) wake = 1;
      if (wake && vin < V_SLEEP) wake = 0;
      if (!railok && vout > V_ROK_R) railok = 1;
      if (railok && vout < V_ROK_F) railok = 0;
      ovp = (vout > V_OVP);
      RSTN = wake & railok;
      // oscillator with ss_ramp start
      if (wake) ss_ramp = (ss_ramp + DT / T_SOFT > 1.0) ? 1.0 : ss_ramp + DT / T_SOFT;
      else ss_ramp = 0.0;
      f = f_osc(vin) * ss_ramp;
      phase = phase + 4.0 * f * DT * 1e-9;
      if (phase >= 1.0) begin
        phase = phase - 1.0;
        quarter = (quarter + 1) % 4;
        case (quarter)
          0: begin
            CLK = 0;
            run_bit = !(ovp || (railok && SKIP));   // the VIN-domain latch closes at Q0
            if (run_bit) begin
              dq = C_EFF * (5.0 * vin - V_LOSS - vout);
              if (dq < 0.0) dq = 0.0;
              vout = vout + dq / C_OUT;
              vin = vin - (5.0 * dq + Q_DRIVE) / C_PD;
              q_in_total = q_in_total + 5.0 * dq + Q_DRIVE;
              n_fired = n_fired + 1;
            end else vout = vout - Q_REV / C_OUT;
          end
          2: begin CLK = 1; n_ck = n_ck + 1; decide(); end
          3: CLK = 0;
          default: ;
        endcase
      end
      // record: CAL, the window after it, the worst deviation from the first moment in_win
      if (CAL && !cal_seen) begin cal_seen = 1; t_cal_rise = t; end
      if (cal_seen && !CAL && t_cal_fall < 0.0) t_cal_fall = t;
      in_win = (vout >= 0.855 && vout <= 0.945);
      if (!in_win) begin t_last_out = t; n_ck_last_out = n_ck; end
      if (t_cal_fall >= 0.0 && in_win && t_first_in < 0.0) t_first_in = t;
      if (t_first_in >= 0.0 && (vout - 0.9 > dev || 0.9 - vout > dev))
        dev = (vout > 0.9) ? vout - 0.9 : 0.9 - vout;
      #(DT);
      t = t + DT;
    end
    report();
    $finish;
  end

  // ---- results -------------------------------------------------------------------------------

  task automatic report();
    real t_win;
    integer cyc;
    if (t_cal_fall < 0.0) begin
      $display("model: result calibrated=0 ck_periods=%0d vout_end=%.4f", n_ck, vout);
    end else begin
      t_win = (t_last_out > t_cal_fall) ? t_last_out : t_cal_fall;
      cyc = (t_last_out > t_cal_fall) ? n_ck_last_out : n_ck_cal_fall;
      if (!in_win) cyc = n_ck + 1;
      $display("model: result calibrated=1 in_window_end=%0d t_window_ms=%.6f cycles_to_window=%0d trim=%0d residual_mv=%.4f vout_dev_mv=%.3f t_cal_ms=%.6f ck_periods=%0d fired=%0d vout_end=%.4f q_in_pc=%.4f q_load_pc=%.4f",
               in_win, t_win * 1e-6, cyc, TRIM, 1e3 * vth(TRIM), 1e3 * dev, t_cal_fall * 1e-6,
               n_ck, n_fired, vout, q_in_total * 1e12, q_load_total * 1e12);
    end
  endtask
endmodule

`default_nettype wire

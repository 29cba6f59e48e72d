# gemboost: design-review findings and the tests that show their fixes

The plan's review findings (DR-1 to DR-12) and the cases of a second review of the plan (R2-1,
R2-2), each with the test or run that shows its fix and that test's last result. A result names
the run that made it and says whether it comes from the model, the schematic or an extracted
layout. "Not built yet" means the test does not exist yet; it stands in `signoff/pending`.

| # | Finding, in short | Test or run | Last result | Run |
|---|---|---|---|---|
| DR-1 | TAP lags VOUT in weak inversion; the loop over- and undershoots | `divider_step` bench (16 mV, 20 ns step and 24 mV/us ramp), row divider_settle (<= 1 mV at T/10) | 0.42 / 0.37 / 0.31 mV at typical / slow_cold / fast_hot: met | `signoff sim ... divider_step --samples 0` at each corner (schematic) |
| DR-2 | SKIP lands after a phase has started: runt phases, extra pulses | the timing run (gb_osc, gb_lvl, gb_comp, logic with TAP ramping through VREF): shortest phase, one pump cycle per low decision | not built yet; the quarter timing is in gb_osc, rtl/gb_ctrl.sv and flow/constraint.sdc, and the flow's port budgets hold it (flow setup slack 27.98 ns) | - |
| DR-3 | holding the pump with both phases low drains VOUT back to VIN | `pump_hold` bench: gb_pump held at rest (P1 high, P2 low) for 100 periods, VOUT 0.90 V on 100 pF; droop and reverse charge per period (reported row pump_hold_droop) | fast_hot: 11.5 mV over 100 periods from 0.910 V, 10.4 fC a period; typical 4.9 mV, 3.5 fC | `signoff sim ... pump_hold` (schematic) |
| DR-4 | the reset up-shift cannot be released or never resets | `rstup` bench, VIN ramped 0 to vdd to 0 with RSTV following it; rows rstup_fall (<= 10 us) and rstup_release; planted fault rstup_out_on_vin | t_fall 2.21 / 5.61 / 2.76 us at typical / slow_cold / fast_hot, released at each: met; the recorded light-lost and CAL-dip runs are not built yet | `signoff sim ... rstup` (schematic) |
| DR-5 | false first trip at a low rail; no over-voltage guard | `por` bench (rows railok_rise 0.70-0.88 V, ovp_rise 0.98-1.10 V); first trip on two high decisions in rtl/gb_ctrl.sv (logic bench); recorded start-up from zero `make startup` (benches/startup.sp) | RAILOK 0.808 / 0.850 / 0.749 V, OVP 1.036 / 1.067 / 1.009 V: met; logic bench 0 failures; the start-up run is not recorded yet | `signoff sim ... por`, `... logic` (schematic, RTL) |
| DR-6 | cycles counted on P1, which stops while the pump is held | the measurement's own test (tests/test_topmeas.py: P1 gated off 7 periods then 3 of 4, CK counted; a missing CK fails) | passes | `make unit` |
| DR-7 | model parameters taken at the wrong VIN | the model command at VIN = 0.25, 0.30, 0.38 V and vdd | not built yet | - |
| DR-8 | a stiff photodiode hid the inrush | the photodiode model of benches/photodiode.inc (fixed junction, Isc = 5 uA at 0.38 V scaling with Voc, 500 pF, 1 kOhm); sleep and wake from a stiff source; the recorded start-up run | the model is used by `top` and `startup`; the start-up run is not recorded yet | - |
| DR-9 | pump switches starve at ss and leak at ff | `stage` bench: R_on C at slow_cold (row stage_ron_c <= 10 %), reverse charge per period (row stage_reverse_charge), delivered current | R_on C 9.1 % of T at slow_cold: met; reverse charge 14.4 fC at fast_hot (29.9 fC at ff, 0.38 V); top.eff_pct at fast_hot as in the results table | `signoff sim ... stage` (schematic) |
| DR-10 | held phase drivers leak asleep | `sleep` bench with the real drivers (R5) | 9.61 nA at 0.20 V, fast_hot: met | `signoff sim ... sleep --corner fast_hot --at vdd=0.2` (schematic) |
| DR-11 | whole-circuit runs too slow for CI | CPU time of one top run, recorded in README | about 2.2 s of CPU per us simulated at typical (30 us in 69 s, one ngspice thread); see README for the whole CI run | scratch timing of the top deck (schematic) |
| DR-12 | trim range and LSB do not track gm; DNL ignored | `offset` bench prints the LSB at codes 15-16 and 0-1 and the end-of-range offsets | see the results table (offset rows) | `signoff run` (schematic) |
| R2-1 | droop while the pump is held for calibration trips RAILOK; the die recalibrates without end | row railok_hysteresis (>= 60 mV) on the `por` bench | 76.9 mV typical (slow_cold 112, fast_hot 80): met; checking the logic and comparator down to the falling threshold is not built yet | `signoff sim ... por` (schematic) |
| R2-2 | vout_dev_mv measured from the final window entry cannot exceed its limit | benches/topmeas.py measures from the first moment after CAL falls at which VOUT is inside, every later excursion counting; test tests/test_topmeas.py (excursion to 0.958 V after CAL gives 58 mV) | passes | `make unit` |

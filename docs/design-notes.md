# gemboost design notes

Each design failure met, as symptom, cause and fix; and each attempt at a missed limit with its
figure. Figures name the run that made them and say whether they come from the model, the schematic
or an extracted layout.

## Logic and flow

- **The stock flow's setup slack was -4.06 ns on an output path** (`signoff sim signoff/gemboost.toml
  flow`, first SDC). Cause: the flow writes its SDC after global routing without the clock's
  waveform, so the comparator clock (high for the quarter Q2) became a half-period clock, and the
  outputs' budget, given against the rising edge, shrank from 0.25 T to nothing. Fix: every port
  budget is given against the falling edge, where gb_ctrl registers, so it does not depend on the
  waveform (`flow/constraint.sdc`).
- **Yosys stopped on `soft` and `inside` in the model.** Both are SystemVerilog keywords; renamed.

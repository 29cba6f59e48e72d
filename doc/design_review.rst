Design review
=============

The plan was reviewed before design (DR-1 to DR-12), a second reading of it added two cases (R2-1,
R2-2), and the first landing was reviewed on its cells, RTL, benches and CI waveforms (DR-13 to
DR-20). Each finding has a test or run that covers its fix. Severity: critical stops the main
function, major misses a row or a budget, minor is a margin.

Each result names the run that made it and whether it comes from the schematic, the RTL, the flow
or the bench's own model. "CI" is the ``signoff run`` of ``.ci/run`` on a clean clone of this
landing; ``signoff sim`` is one bench run while designing.

.. list-table::
   :header-rows: 1
   :widths: 6 7 24 22 21 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Last result
   * - DR-1
     - major
     - slow_cold, 100 nA: TAP lags VOUT by several clock periods and the loop over- and undershoots
     - an equal MIM unit across each diode of gb_div, so TAP = 2/3 VOUT at every frequency
     - ``divider_step`` bench (16 mV, 20 ns step and 24 mV/us ramp), row divider_settle <= 1 mV
     - met: 0.38 / 0.34 / 0.28 mV (CI of 900514b, schematic)
   * - DR-2
     - major
     - SKIP reaches gb_osc after a phase has started: runt phases, extra pulses
     - the strobe lands 0.1 T after the last toggle, gb_osc latches SKIP in the VIN domain before the period's first toggle
     - ``timing`` bench (gb_osc, gb_pump, gb_lvl, gb_rstup, gb_comp, gb_logic; TAP falling through VREF by 0.05 mV a period): rows timing_phase >= 0.40 T, timing_overlap 0 ns, timing_cycles 0
     - shortest phase 0.435 / 0.429 T and 0 missed cycles at slow_cold / fast_hot (met); P1 and P2 both high for 21.2 ns at slow_cold, 0 ns at fast_hot (CI of 788e550, schematic, gb_comp extracted); pending
   * - DR-3
     - critical
     - holding the pump with both phases low drains VOUT back to VIN
     - the pump rests at P1 high, P2 low
     - ``pump_hold`` bench, 100 held periods at 0.90 V (row pump_hold_droop, reported)
     - reported: -0.2 / -1.9 / 0.6 mV over 100 held periods at 0.90 V (CI of 788e550, schematic)
   * - DR-4
     - critical
     - light lost, or a dark start with VOUT at 0.80 V: RSTN never falls, the logic keeps any state
     - fail-safe gb_rstup, asynchronous-reset flops, the comparator's latch cleared by RSTN
     - ``rstup`` bench (rows rstup_fall <= 10 us, rstup_release) and the planted fault rstup_out_on_vin
     - met: 2.21 / 5.61 / 2.76 us, released at each; the planted fault rstup_out_on_vin caught (CI of 900514b, schematic)
   * - DR-5
     - critical
     - start-up from zero at slow_cold: the logic leaves reset at too low a rail and keeps a wrong trim, or the pump runs VOUT towards 5 VIN
     - RAILOK from the logic's own device types, first trip on two high decisions, OVP above about 1.0 V
     - ``por`` bench (rows railok_rise, ovp_rise); recorded start-up from zero (``make startup``, results in ``runs/``)
     - por rows met: RAILOK 0.810 / 0.866 / 0.713 V, OVP 1.077 / 1.056 / 1.035 V (CI of cf460d9, schematic); recorded start-up from an empty rail at typical in the window at 2.03 / 2.16 ms with 0 / 100 nA (``runs/startup``, schematic, gb_comp extracted); slow_cold and fast_hot not run; pending
   * - DR-6
     - major
     - cycles counted on P1, which stops while the pump is held
     - count CK periods
     - ``tests/test_topmeas.py`` (P1 gated off for 7 periods, then 3 of 4; a missing CK fails)
     - met: the cycle-count tests of ``tests/test_topmeas.py`` pass (CI of 900514b)
   * - DR-7
     - major
     - the model's start-up uses parameters taken at the corner's input, about 20 times off at 0.38 V
     - block benches at 0.25, 0.30, 0.38 V and the corner's input
     - the ``model`` command bench
     - not built yet (listed in ``signoff/pending``)
   * - DR-8
     - major
     - a stiff photodiode hid the pump's inrush
     - a fixed-junction photodiode model, Isc = 5 uA at 0.38 V scaling with Voc, soft start of gb_osc
     - ``photodiode`` bench (rows photodiode_voc <= 1 mV, photodiode_isc <= 2 %); the recorded start-up run
     - met: Voc error 0.0002 mV, Isc error 0.004 % at worst (CI of 900514b, schematic); recorded start-up at typical: WAKE rises once, at 0.54 ms (the bench counts 2, since WAKE follows VIN at about half of it under 0.15 V), and VIN stays at or above 0.353 V after it (``runs/startup``)
   * - DR-9
     - major
     - fast_hot: pump switch leakage takes R7; sized for leakage, the pump starves at slow_cold
     - the trade stated; the stage bench reports both ends
     - ``stage`` bench (rows stage_ron_c <= 10 %, stage_reverse_charge reported)
     - R_on C 0.57 / 9.04 / 0.99 % of T (met); reverse charge -0.03 / -2.9 / 0.56 fC a period, reported, with the PMOS gates on coupled nodes of their own; R7 9.0 % at fast_hot, 0.45 V (CI of 788e550, schematic, gb_comp extracted); at slow_cold, 0.38 V, the pump gives less than 100 nA plus the rail's own draw, so R1 and main_corners fail there with 100 nA (design notes); pending
   * - DR-10
     - major
     - the held phase drivers leak 70 nA to 0.7 uA asleep
     - phase drivers behind an EN header, NMOS-only
     - ``sleep`` bench with the real drivers (R5)
     - met: 28.5 nA at 0.20 V, fast_hot, with the real drivers (CI of 19abab5, schematic)
   * - DR-11
     - major
     - whole-circuit runs too long for CI
     - smaller logic, runs that stop once decided, save only measured nodes
     - ``top`` prints cpu_s_per_period; the README records the CI time
     - slow_cold at 0.38 V: no CK within the bench's 300 us (gb_wake takes 455-813 us there), so each run stops there without a figure; at 0.45 V calibration ended at 728 us, after more than 149 CK periods (215 to the window; CI of 788e550), and the run now stops once 149 have passed with CAL still high (156, CI of 51bb455), so R7 there is not decided; typical 12.4-12.8, fast_hot 8.7-9.6, slow_cold at 0.50 V 14.0 CPU s a period with the cores shared (CI of 788e550, schematic, gb_comp extracted); pending
   * - DR-12
     - major
     - the trim's range and LSB do not track the pair's gm, and DNL was left out of the residual
     - replica-referenced trim current
     - ``offset`` bench prints the LSB at codes 15-16 and 0-1 and the end-of-range offsets
     - LSB at codes 15-16 2.70-3.08 / 2.83-3.36 / 2.98-3.52 mV over 20 samples (met); range at least 42.5 / 35.9 / 43.1 mV (missed at slow_cold); codes 0-1 and the end-of-range offsets printed (CI of 900514b, schematic, gb_comp extracted); pending
   * - R2-1
     - major
     - the droop while the pump is held for calibration trips RAILOK and the die recalibrates without end
     - RAILOK hysteresis
     - ``por`` bench, row railok_hysteresis >= 60 mV
     - met: 74.6 / 86.4 / 77.0 mV (CI of cf460d9, schematic, gb_comp extracted); at fast_hot VOUT leaves the window by 54.6 mV with no load and 79.8 mV with 100 nA after calibration (CI of 788e550; not traced)
   * - R2-2
     - major
     - vout_dev_mv from the final window entry cannot exceed its limit
     - deviation measured from the first moment inside after CAL falls
     - ``tests/test_topmeas.py`` (an excursion to 0.958 V after CAL gives 58 mV)
     - met: the excursion test of ``tests/test_topmeas.py`` passes (CI of 900514b)
   * - DR-13
     - critical
     - yosys re-encodes the state and drops its default branch; unused codes absorb; flops on two clock edges; reset released before a clean clock; a new calibration starts where the last ended
     - state register kept as written, every code to RUN with CAL = SKIP = 0, one buffered clock edge, synchronised reset release, SAR from mid code
     - ``logic`` bench: gate-level recovery from every state code and one-bit flip (row logic_recovery 0); ``seq`` bench of gb_osc, gb_lvl, gb_rstup and gb_logic against the RTL (row seq_mismatches 0)
     - met: logic_recovery 0 (gate-level); seq_mismatches 0 of 21 edges at typical, slow_cold and fast_hot (CI of 900514b, schematic)
   * - DR-14
     - major
     - the ring starts from numerical noise and passes runt CK pulses while it builds up
     - an EN-held ring stage launches the first edge; CK and the phases wait for several ring periods
     - ``osc`` bench: rows osc_ck_min_pulse >= 0.4 T and osc_start_step <= 10 % (1 us largest step)
     - CK pulse 0.380 / 0.395 / 0.297 T, start step 61.9 / 0.54 / 11.1 % (CI of 19abab5, schematic); pending
   * - DR-15
     - critical
     - RAILOK stays high while VOUT falls at 1 mV/us, and the logic runs at a 0.46 V rail
     - RAILOK's sense branch on nanoamperes
     - ``por`` bench with a 1.5 mV/us fall: rows railok_droop >= 0.60 V and railok_fall_delay <= 10 us
     - met: RAILOK falls at 0.743 / 0.786 / 0.647 V, 4.70 / 4.78 / 7.20 us after the droop crosses (CI of cf460d9, schematic)
   * - DR-16
     - critical
     - slow_cold: no clock; fast_hot: 1.73 MHz and 15 uA running; typical: 151 nA awake
     - a self-biased PTAT starving current on gb_osc's 2 VIN rail, started by a leg that switches itself off
     - ``osc`` bench: rows osc_frequency, oscillator_startup, osc_awake_current
     - met: osc_frequency 546 / 327 / 628 kHz, oscillator_startup 22.8 / 169.5 / 6.70 us; awake current 170.5 nA typical and 341.0 nA fast_hot missed (CI of 19abab5, schematic); pending
   * - DR-17
     - major
     - gb_lvl takes 135 fC a period and falls 172 ns late; no output at slow_cold
     - CK leaves gb_osc at its 2 VIN swing, so gb_lvl is an inverter chain on the rail
     - ``lvl`` bench: rows lvl_delay <= 330 ns, lvl_edge <= 5 ns, lvl_rail_charge <= 30 fC
     - met: delay 9.8 / 63.2 / 3.3 ns, edge 0.80 / 2.85 / 0.44 ns, 16.8 / 15.4 / 28.5 fC a period (CI of 900514b, schematic, gb_comp extracted); the crossing sf, 0.38 V, 0 C gives a 5.13 ns edge (runs/crossings)
   * - DR-18
     - major
     - a capacitor trim on sampled floating gates, right only with gear integration and 2 ns steps; the first trip 42-44 mV off in ``top``
     - the specification's current trim, replica-referenced, continuous-time inputs
     - ``offset`` bench (R3, LSB, DNL, range); ``top`` prints tap_trip_mv
     - R3 2.27 / 14.39 / 2.89 mV over 20 samples, extracted (missed at slow_cold, two wrong SAR decisions; CI of 900514b); TAP at the first trip 2.30 mV typical and 9.12 mV fast_hot with 100 nA (missed), no value at slow_cold (CI of 788e550, schematic, gb_comp extracted); pending
   * - DR-19
     - minor
     - fast_hot: VIN dips 60-70 mV at every pump edge
     - a 64 pF MIM reservoir from VIN to VSS in gb_top
     - ``top`` prints vin_dip_mv
     - typical 19.2 mV met; fast_hot 30.3 mV missed; no value at slow_cold (CI of 788e550, schematic, gb_comp extracted); pending
   * - DR-20
     - major
     - a ``top`` run took 7-16 CPU s a CK period and CI about 55 minutes
     - a smaller logic with its SAR registers clock-gated off, fewer edges in gb_osc, the KLU solver and a 3 ns largest step, runs that stop once VOUT has stayed in the window for 40 CK periods after calibration; device bypass was tried and left out (it gave a false operating point); WAKE found first in steps of up to 50 ns, a run with no WAKE by 300 us ends there, and runs stop once 149 CK periods have passed with CAL still high
     - ``top`` prints cpu_s_per_period; the README gives each run's figure and the CI time
     - typical 12.4-12.8, fast_hot 8.7-9.6 CPU s a CK period with the cores shared; ``make test`` took 5,872 s (CI of 8863841, schematic, gb_comp extracted) and 6,990 s on a 2 GHz EPYC (CI of 51bb455); pending
   * - Empty rail
     - critical
     - empty rail: OVP and RAILOK read high, pump held
     - both on VOUT, active high; a VIN-side clamp on the sense nodes
     - ``por_start`` rows, fault por_ovp_on_vin, ``startup``
     - met at each corner (CI of cf460d9); window at 2.03 / 2.16 ms, typical (recorded)
   * - Osc release
     - critical
     - ss, 0.50 V, 0 C: gb_osc's release detector never trips; no clock
     - release on the kick node, which reaches VIN at every corner
     - ``osc``, ``top``: rows \*_ss_high_vin
     - met: start 40.9 us; top 59 periods, 23.3 mV (CI of 19abab5)
   * - R7 fast_hot
     - major
     - R7 taken over the recharge after calibration; at ff, 70 C flying nodes leak full between pump cycles (6.5 %)
     - whole-period measure; PMOS gates on own coupled nodes
     - ``top``, ``tests/test_topmeas.py``
     - 14.1 / undecided / 9.0 % (CI of 788e550); pending
   * - Layout fault
     - major
     - gb_comp's body taps drawn without their contacts: the wells and substrate float under the devices
     - the layout script places an mcon under every tap
     - ``tests/faults/layout_tap_no_mcon.patch`` in ``signoff/gb_comp.toml``, which LVS must catch
     - caught: the patched copy fails LVS (``signoff run signoff/gb_comp.toml --only lvs`` on a copy)
   * - Extracted offset
     - major
     - the drawn wiring loads X, Y, P and Q unequally and shifts the comparator's threshold
     - a hand-drawn core mirrored about the centre line; calibration takes out the rest
     - ``offset`` bench on the extracted gb_comp, 20 samples at each corner, raw mean and sigma beside the schematic's
     - 20 samples a corner, extracted (CI of 900514b): raw mean 1.46 / 1.19 / 1.66 mV and sigma 5.25 / 4.92 / 5.31 mV against 2.19 / 2.01 / 2.49 and 5.89 / 5.80 / 5.81 mV on the schematic (CI of 6c2c56e); residual at most 2.27 / 14.39 / 2.89 mV, so R3 is missed at slow_cold (two samples with a wrong SAR decision); pending

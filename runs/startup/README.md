# Start-up from an empty rail

The whole circuit on transistors (schematic, gb_comp extracted) from VOUT = 0 V on 100 pF, the
photodiode model ramped from 0 to 0.38 V in 0.5 ms from 1 us, VREF 0.600 V through 10 kOhm, with
no load and with a resistor that draws 100 nA at 0.90 V. It is the row startup_empty_rail of
`benches/recorded.toml`, run by `make startup` outside CI; `typical.txt` is the log of

    signoff sim -j 2 benches/recorded.toml startup --corner typical

on the cells of commit cf460d9. Each run took about 11,500 CPU s on a shared machine.

| Figure | 0 nA | 100 nA |
|---|---|---|
| t_window_ms, calibrated and inside 0.90 V +-45 mV for 40 CK periods, from the ramp's start | 2.03 | 2.16 |
| WAKE rises, RAILOK first rises (ms) | 0.54, 0.92 | 0.54, 0.99 |
| calibrations (CAL pulses) before the window | 3 | 3 |
| trim at the end | 01111 | 01111 |
| lowest VIN after WAKE (V) | 0.353 | 0.353 |
| highest VOUT (V) | 0.869 | 0.869 |

The row is met at typical (limit 3 ms). The millisecond between the first trip and the window is
spent with TAP above 2/3 VOUT: after the dark, TAP starts near VREF and gb_div's diodes remove
that charge in about 250 us at typical, so the loop first regulates VOUT low and RAILOK falls and
rises again twice. `doc/design-notes.md` (gb_por) has the cause and the fixes tried. wake_rises
reads 2 because WAKE follows VIN at about half of it while VIN is under 0.15 V, before its real
rise at 0.54 ms. RSTN follows the rail from about 0.2 to 0.57 V (0.69-0.89 ms) while RAILOK is
low: gb_rstup's pull-up stack carries nothing on so low a rail, so the logic sees its reset
released there, until RSTN falls again near 0.6 V, 60-100 us before RAILOK rises. OVP stays low
throughout. slow_cold and fast_hot were not run.

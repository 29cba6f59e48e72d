* top: the whole gemboost on transistors, the logic as kit cells, from the photodiode model
* VOUT is preset to 0.80 V on the 100 pF load with {iload}; light comes on from dark in 10 us at
* t = 1 us, so every block starts from its reset (RSTN is held low until WAKE and RAILOK). The
* start is an operating point with VOUT held at 0.80 V (.ic), so that the dividers of gb_div and
* gb_por start in their DC state and every latch in its reset; no uic, whose all-zero start left
* them wrong.
* The run is limited to 250 CK periods (counted on gb_osc's CK): it goes on in 20 us steps until
* 250 rising CK edges have been seen, or until 80 CK periods after CAL has fallen (enough for the
* deviation and for whole pulse-skip periods of efficiency), or 1 ms at the very most (250 periods
* at 250 kHz, below the slowest clock of the budget).
* benches/topmeas.py (post) turns the written waveforms into the figures.
.include photodiode.inc
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

XPD   pd 0 photodiode voc={vdd} tlight=1u
* zero-volt ammeter at the VIN pin: i(vpin) is the current into the macro
Vpin  pd vin 0
XTOP  vin vout vref 0 gb_top
* VREF: 0.600 V through 10 kOhm
Vrefs vrs 0 0.6
Rref  vrs vref 10k
* the load: 100 pF and the {iload} sink
Cload vout 0 100p
Iload vout 0 {iload}
* copies of the load for the measurement (1 V per A, 1 V per pF)
Vpiload piload 0 {iload}
Vpcload pcload 0 100
.ic v(vout)=0.80

.save v(vout) v(vin) v(xtop.ck) v(xtop.cal) v(xtop.p1) i(vpin) v(piload) v(pcload)
.save v(xtop.cmp) v(xtop.trim4) v(xtop.trim3) v(xtop.trim2) v(xtop.trim1) v(xtop.trim0)
.save v(xtop.tap) v(xtop.skip) v(xtop.railok) v(xtop.rstn) v(xtop.wake)

.control
set num_threads=1
stop when time > 20u
tran 20n 1m
let nck = 0
let tnow = 0
let nstop = 250
let calfell = 0
let tprev = -1
let stuck = 0
while nck < nstop
  let tnow = time[length(time)-1]
  if tnow > 0.99m
    break
  end
  if tnow <= tprev
*   the transient stopped (no time step possible): no waveforms are written, so the run fails
    let stuck = 1
    echo "top: the transient stopped at $&tnow s"
    break
  end
  let tprev = tnow
  let up = (v(xtop.ck) gt 0.5*v(vin))
  let nn = length(up)
  let e = up[1,nn-1] * (1 - up[0,nn-2])
  let nck = mean(e) * length(e)
  let ch = (v(xtop.cal) gt 0.5*v(vout))
  let fe = ch[0,nn-2] * (1 - ch[1,nn-1])
  let nfall = mean(fe) * length(fe)
  if calfell = 0
    if nfall > 0
      let calfell = 1
      let nstop = nck + 80
      if nstop > 250
        let nstop = 250
      end
    end
  end
  echo "top: t = $&tnow s, CK periods so far $&nck, CAL fallen $&calfell, stop at $&nstop"
* progress for a look while it runs (not read by the measurement)
  set wr_singlescale
  set wr_vecnames
  wrdata top_part.dat v(vout) v(vin) v(xtop.cal) v(xtop.skip) v(xtop.tap) v(xtop.railok) v(xtop.rstn)
  if nck < nstop
    let tn = tnow + 20u
    delete all
    stop when time > $&tn
    resume
  end
end
let vout = v(vout)
let vin = v(vin)
let ck = v(xtop.ck)
let cal = v(xtop.cal)
let p1 = v(xtop.p1)
let ipin = i(vpin)
let iload = v(piload)
let cload_pf = v(pcload)
let cmp = v(xtop.cmp)
let trim4 = v(xtop.trim4)
let trim3 = v(xtop.trim3)
let trim2 = v(xtop.trim2)
let trim1 = v(xtop.trim1)
let trim0 = v(xtop.trim0)
set wr_singlescale
set wr_vecnames
if stuck = 0
wrdata top.dat vout vin ck cal p1 ipin iload cload_pf cmp trim4 trim3 trim2 trim1 trim0
end
.endc
.end

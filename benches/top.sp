* top: the whole gemboost on transistors from the photodiode model
* VOUT starts at 0.80 V on the 100 pF load with {iload}; light comes on from dark in 10 us at 1 us.
* The start is an operating point with VOUT held by .ic, not uic: an all-zero start leaves the
* capacitive dividers of gb_div and gb_por at 0 V and RSTN released.
* The run stops once its figures are decided: 40 CK periods after CAL has fallen with VOUT inside
* 0.90 V +-45 mV over all of them and eight SKIP rises since CAL fell (the first ends the recovery,
* one period settles, six whole pulse-skip periods for efficiency), or at 190 CK periods (150, the
* main rows' limit, and the 40 of the window check), or once 149 have passed with CAL still high
* (the checks come every 20 us), or with no CK by 300 us, or at 1 ms.
* benches/topmeas.py (post) reads the waveforms.
.include photodiode.inc
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

XPD   pd 0 photodiode voc={vdd} tlight=1u
* zero-volt ammeter at the VIN pin
Vpin  pd vin 0
XTOP  vin vout vref 0 gb_top

* VREF 0.600 V through 10 kOhm
Vrefs vrs 0 0.6
Rref  vrs vref 10k

* load and a copy of its current for the measurement (1 V per A)
Cload vout 0 100p
Iload vout 0 {iload}
Vpiload piload 0 {iload}
.ic v(vout)=0.80


.save v(vout) v(vin) v(vref) v(xtop.ck) v(xtop.cal) v(xtop.p1) i(vpin) v(piload)
.save v(xtop.cmp) v(xtop.trim4) v(xtop.trim3) v(xtop.trim2) v(xtop.trim1) v(xtop.trim0)
.save v(xtop.tap) v(xtop.skip) v(xtop.railok) v(xtop.rstn) v(xtop.wake)

* KLU: a trial at typical reached 160 us in the time the default solver took for 120 us
.option klu

.control
set num_threads=1

* WAKE first, in steps of up to 50 ns: gb_osc runs only while WAKE is high, and until then every
* flop of gb_logic is held in reset. A run whose WAKE stays low for 300 us has no CK by then and
* ends here with those waveforms.
let woken = 0
stop when time > 20u
tran 20n 300u 0 50n
while woken = 0
  let tnow = time[length(time)-1]
  let wk = (v(xtop.wake) gt 0.5*v(vin))
  let nwk = mean(wk) * length(wk)
  if nwk > 0
    let woken = 1
    break
  end
  if tnow >= 299.9u
    break
  end
  let tn = tnow + 20u
  delete all
  stop when time > $&tn
  resume
end
if woken = 0
  echo "top: no WAKE by 300 us, so no CK"
  let nck = 0
  let nstop = 0
else
  echo "top: WAKE by $&tnow s; the run starts again from 0 with a 3 ns largest step"
  delete all
  destroy all
  let nck = 0
  let nstop = 190
  stop when time > 20u
* largest step 3 ns: the kit flops' latches jumped state in longer steps (doc/design-notes.md)
  tran 20n 1m 0 3n
end
* (destroy all took the vectors made before the second transient)
let stuck = 0
let tnow = 0
let calfell = 0
let ncal = 0
let nskcal = 0
let decided = 0
let tprev = -1
while nck < nstop
  let tnow = time[length(time)-1]
  if tnow > 0.99m
    break
  end

* no CK 300 us after light, the oscillator's start limit: nothing more to decide
  if nck < 2
    if tnow > 300u
      echo "top: no CK by $&tnow s"
      break
    end
  end

* a stopped transient writes no waveforms, so the run fails
  if tnow <= tprev
    let stuck = 1
    echo "top: the transient stopped at $&tnow s"
    break
  end
  let tprev = tnow

* count CK periods; CAL has fallen once it has risen and is low again; SKIP rises while CAL is low
  let up = (v(xtop.ck) gt 0.5*v(vin))
  let nn = length(up)
  let e = up[1,nn-1] * (1 - up[0,nn-2])
  let nck = mean(e) * length(e)
  let ch = (v(xtop.cal) gt 0.5*v(vout))
  let re = ch[1,nn-1] * (1 - ch[0,nn-2])
  let nrise = mean(re) * length(re)
  let calnow = ch[nn-1]
  let sk = (v(xtop.skip) gt 0.5*v(vout))
  let sr = sk[1,nn-1] * (1 - sk[0,nn-2]) * (1 - ch[1,nn-1])
  let nsk = mean(sr) * length(sr)
  if calfell = 0
    if nrise > 0
      if calnow = 0
        let calfell = 1
        let ncal = nck
        let nskcal = nsk
      end
    end
  end

* nothing more to decide: CAL still high with fewer than the window check's 41 periods left
  if calfell = 0
    if nck >= nstop - 41
      echo "top: CAL still high after $&nck CK periods, too few of the $&nstop left for the window check"
      break
    end
  end

* stop once VOUT has stayed in the window for the last 40 periods after calibration and SKIP has
* risen eight times since
  if calfell = 1
    if nck >= ncal + 41
      if nsk >= nskcal + 8
        let kfrom = nck - 40
        meas tran tk when up=0.5 rise=$&kfrom
        meas tran vlo min v(vout) from=$&tk
        meas tran vhi max v(vout) from=$&tk
        if vlo >= 0.855
          if vhi <= 0.945
            let decided = 1
            let nstop = nck
          end
        end
      end
    end
  end
  echo "top: t = $&tnow s, CK periods $&nck, CAL fallen $&calfell, SKIP rises $&nsk, decided $&decided"

  if nck < nstop
    let tn = tnow + 20u
    delete all
    stop when time > $&tn
    resume
  end
end

let vout = v(vout)
let vin = v(vin)
let vref = v(vref)
let ck = v(xtop.ck)
let cal = v(xtop.cal)
let p1 = v(xtop.p1)
let ipin = i(vpin)
let iload = v(piload)
let cmp = v(xtop.cmp)
let tap = v(xtop.tap)
let skip = v(xtop.skip)
let trim4 = v(xtop.trim4)
let trim3 = v(xtop.trim3)
let trim2 = v(xtop.trim2)
let trim1 = v(xtop.trim1)
let trim0 = v(xtop.trim0)
set wr_singlescale
set wr_vecnames
if stuck = 0
  wrdata top.dat vout vin vref ck cal p1 skip ipin iload cmp tap trim4 trim3 trim2 trim1 trim0
end

* CPU time of the run, read by the post script
rusage time
.endc
.end

* startup: the whole gemboost from an empty rail, the photodiode ramped to 0.38 V in 0.5 ms (DR-5, DR-8)
* VOUT starts at 0 V on the 100 pF load, with a resistor that draws {iload} at 0.90 V (a current
* sink would pull the empty rail below ground). VREF 0.600 V through 10 kOhm, as in top.
* The run stops once calibrated and inside 0.90 V +-45 mV for 40 CK periods, with no CK 1 ms after
* the ramp began, with the rail still under 0.30 V 300 us after CK began, or at 3 ms.
.include photodiode.inc
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

XPD   pd 0 photodiode_ramp voc=0.38 tlight=1u tramp=0.5m
Vpin  pd vin 0
XTOP  vin vout vref 0 gb_top
Vrefs vrs 0 0.6
Rref  vrs vref 10k
Cload vout 0 100p
.param iset = {iload}
Rload vout 0 {0.9/max(iset,1e-18)}
.ic v(vout)=0
.option klu

.save v(vin) v(vout) v(xtop.ck) v(xtop.wake) v(xtop.railok) v(xtop.ovp) v(xtop.cal) v(xtop.rstn)
.save v(xtop.skip) v(xtop.tap) v(xtop.trim4) v(xtop.trim3) v(xtop.trim2) v(xtop.trim1) v(xtop.trim0)
.control
set num_threads=1
stop when time > 50u

* largest step 3 ns, as in top
tran 20n 3m 0 3n
let nck = 0
let calfell = 0
let ncal = 0
let done = 0
let tck = 0
let tprev = -1
while done = 0
  let tnow = time[length(time)-1]
  if tnow > 2.99m
    break
  end
  if tnow <= tprev
    echo "startup: the transient stopped at $&tnow s"
    break
  end
  let tprev = tnow

* count CK periods; CAL has fallen once it has risen and is low again
  let up = (v(xtop.ck) gt 0.5*v(vin))
  let nn = length(up)
  let e = up[1,nn-1] * (1 - up[0,nn-2])
  let nck = mean(e) * length(e)
  if nck < 2
    if tnow > 1m
      echo "startup: no CK by $&tnow s"
      break
    end
  end
  if nck >= 2
    if tck = 0
      let tck = tnow
    end
  end

* a rail that has not left the dead zone 300 us after CK began will not
  let vnow = v(vout)[nn-1]
  if tck > 0
    if tnow > tck + 300u
      if vnow < 0.3
        echo "startup: VOUT still at $&vnow V 300 us after CK began"
        break
      end
    end
  end

  let ch = (v(xtop.cal) gt 0.5*v(vout))
  let re = ch[1,nn-1] * (1 - ch[0,nn-2])
  let nrise = mean(re) * length(re)
  let calnow = ch[nn-1]
  if calfell = 0
    if nrise > 0
      if calnow = 0
        let calfell = 1
        let ncal = nck
      end
    end
  end
  if calfell = 1
    if nck >= ncal + 41
      let kfrom = nck - 40
      meas tran tk when up=0.5 rise=$&kfrom
      meas tran vlo min v(vout) from=$&tk
      meas tran vhi max v(vout) from=$&tk
      if vlo >= 0.855
        if vhi <= 0.945
          let done = 1
        end
      end
    end
  end
  echo "startup: t = $&tnow s, VOUT $&vnow V, CK periods $&nck, CAL fallen $&calfell"
  if done = 0
    let tn = tnow + 50u
    delete all
    stop when time > $&tn
    resume
  end
end

* the record: wake, rail, calibration, worst VIN after wake, highest VOUT, end state
let tend = time[length(time)-1]
let wk = (v(xtop.wake) gt 0.5*v(vin))
let nw = length(wk)
let wr = wk[1,nw-1] * (1 - wk[0,nw-2])
let wake_rises = mean(wr) * length(wr)
meas tran t_wake when v(xtop.wake)=0.15 rise=1
meas tran t_railok when v(xtop.railok)=0.15 rise=1
meas tran t_cal when v(xtop.cal)=0.4 rise=1
meas tran vin_min_after_wake min v(vin) from=$&t_wake
meas tran vout_max max v(vout)
meas tran vout_end find v(vout) at=$&tend
let code = (v(xtop.trim4) gt 0.45)*16 + (v(xtop.trim3) gt 0.45)*8 + (v(xtop.trim2) gt 0.45)*4 + (v(xtop.trim1) gt 0.45)*2 + (v(xtop.trim0) gt 0.45)
meas tran trim_end find code at=$&tend
echo "wake_rises = $&wake_rises"
echo "ck_periods = $&nck"
echo "calibrated = $&calfell"
echo "in_window = $&done"
let tend_us = tend*1e6
echo "t_end_us = $&tend_us"

* calibrated and inside the window for good: the last of CAL falling and VOUT entering the window
* (from below, or from above if it went over), from the start of the ramp
if done = 1
  meas tran t_in when v(vout)=0.855 cross=last
  meas tran t_calfall when v(xtop.cal)=0.4 fall=last
  let t_ok = t_in + (t_calfall - t_in)*(t_calfall gt t_in)
  if vout_max > 0.945
    meas tran t_over when v(vout)=0.945 cross=last
    let t_ok = t_ok + (t_over - t_ok)*(t_over gt t_ok)
  end
  let t_window_ms = (t_ok - 1u)*1e3
  echo "t_window_ms = $&t_window_ms"
end
* waveforms for a look by hand, in the run folder
set wr_singlescale
wrdata startup.dat v(vout) v(vin) v(xtop.wake) v(xtop.railok) v(xtop.ovp) v(xtop.rstn) v(xtop.cal) v(xtop.skip) v(xtop.tap)
rusage time
.endc
.end

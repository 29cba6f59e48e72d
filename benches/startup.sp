* startup: the whole gemboost from zero, the photodiode ramped to 0.38 V in 0.5 ms (DR-5, DR-8)
* VOUT starts at 0 on the 100 pF load with 100 nA. The run stops once calibrated and inside
* 0.90 V +-45 mV for 40 CK periods, or with no CK 1 ms after the ramp began, or at 3 ms.
.include photodiode.inc
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

XPD   pd 0 photodiode_ramp voc=0.38 tlight=1u tramp=0.5m
Vpin  pd vin 0
XTOP  vin vout vref 0 gb_top
Vrefs vrs 0 0.6
Rref  vrs vref 10k
Cload vout 0 100p
Iload vout 0 100n
.option klu

.save v(vin) v(vout) v(xtop.ck) v(xtop.wake) v(xtop.railok) v(xtop.cal) v(xtop.rstn) v(xtop.ovp)
.save v(xtop.trim4) v(xtop.trim3) v(xtop.trim2) v(xtop.trim1) v(xtop.trim0)
.control
set num_threads=1
stop when time > 50u

* largest step 3 ns, as in top
tran 20n 3m 0 3n
let nck = 0
let calfell = 0
let ncal = 0
let done = 0
while done = 0
  let tnow = time[length(time)-1]
  if tnow > 2.99m
    break
  end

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
  echo "startup: t = $&tnow s, CK periods $&nck, CAL fallen $&calfell"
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
rusage time
.endc
.end

* photodiode: open-circuit voltage and short-circuit current of the bench's photodiode model
.include photodiode.inc

* open and shorted copies
XOPEN  pa 0 photodiode voc={vdd} tlight=1u
XSHORT pb 0 photodiode voc={vdd} tlight=1u
Vsc pb 0 0
Cpa pa 0 1p

* expected short-circuit current, 5 uA at 0.38 V scaled by exp(dVoc / n Vt)
Bexp pexp 0 V = 5e-6*exp(({vdd}-0.38)/(1.3*8.617333e-5*(temper+273.15)))
Vvoc pvoc 0 {vdd}

.control
set num_threads=1
tran 100n 200u
meas tran voc find v(pa) at=195u
meas tran isc find i(Vsc) at=195u
meas tran iexp find v(pexp) at=195u
meas tran vset find v(pvoc) at=195u
let verr = abs(voc - vset)*1000
let ierr = abs(isc/iexp - 1)*100
let isc_ua = isc*1e6
echo "isc_ua = $&isc_ua"
echo "voc_err_mv = $&verr"
echo "isc_err_pct = $&ierr"
.endc
.end

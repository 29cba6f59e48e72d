* Photodiode in photovoltaic mode, the bench's source for VIN (architecture: the photodiode model).
* A junction of fixed saturation current I0 in parallel with a light-set short-circuit current Isc:
*   I = Isc - I0 (exp(V/(n Vt)) - 1),  n = 1.3, Vt = k T / q at the run's temperature,
*   Isc = 5 uA exp((Voc - 0.38 V)/(n Vt)), so I0 = 5 uA exp(-0.38 V/(n Vt)) and the open-circuit
*   voltage is Voc (the corner's {vdd}); 5 uA at 0.38 V, 37 uA at 0.45 V (27 C).
* The junction is an ngspice diode (its Newton limiting keeps the transient converging where a
* behavioural exponential did not) with XTI = EG = 0, so that its saturation current is the I0
* computed here at the run's temperature and nothing else.
* 500 pF of junction capacitance, and Rs = 1 kOhm in series into the pin.
* Light from dark: Isc ramps from 0 to its value in 10 us from tlight.
* Bench-side stimulus: these are ideal elements of the test bench, not of the IP.
.subckt photodiode PIN VSS voc=0.45 tlight=1u
.param nvt = {1.3*8.617333e-5*(temper+273.15)}
.param i0 = {5e-6*exp(-0.38/nvt)}
.param isc = {i0*(exp(voc/nvt)-1)}
Vlight lt VSS PWL(0 0 {tlight} 0 {tlight+10u} 1)
Bisc VSS k I = {isc}*v(lt,VSS)
Djunc k VSS dphoto
.model dphoto d(is={i0} n=1.3 xti=0 eg=0 rs=0)
Cj k VSS 500p
Rs k PIN 1k
.ends photodiode

* The same photodiode with its open-circuit voltage ramped: Isc = I0 (exp(Voc(t)/(n Vt)) - 1), with
* Voc(t) rising linearly from 0 at tlight to voc at tlight + tramp (start-up from dark).
.subckt photodiode_ramp PIN VSS voc=0.38 tlight=1u tramp=0.5m
.param nvt = {1.3*8.617333e-5*(temper+273.15)}
.param i0 = {5e-6*exp(-0.38/nvt)}
Vvoc vo VSS PWL(0 0 {tlight} 0 {tlight+tramp} {voc})
Bisc VSS k I = {i0}*(exp(v(vo,VSS)/{nvt})-1)
Djunc k VSS dphoto
.model dphoto d(is={i0} n=1.3 xti=0 eg=0 rs=0)
Cj k VSS 500p
Rs k PIN 1k
.ends photodiode_ramp

HBM tester network into a short, sizing of the harsh edge
.include benches/hbm_harsh.inc

* SEARCHED NETWORK
* Its resistance and inductance are set by the search below.
chbm charge 0 100p ic=2000
lhbm charge series 2u
rhbm series short 1500
vshort short 0 0

* HARSH NETWORK OF THE ZAP BENCHES
charsh harsh_charge 0 100p ic=2000
lharsh harsh_charge harsh_series {hbm_harsh_inductance}
rharsh harsh_series harsh_short {hbm_harsh_resistance}
vharsh harsh_short 0 0

* MILD NETWORK OF THE ZAP BENCHES
cmild mild_charge 0 100p ic=2000
lmild mild_charge mild_series 8.9u
rmild mild_series mild_short 1500
vmild mild_short 0 0

.control
* SEARCH
* The peak falls nearly as 1/R and the rise grows nearly as L, so each pass scales R by the
* peak's error and L by the rise's. Twelve passes settle both to well under 0.1%.
let peak_target = 1.48
let rise_target = 2e-9
let resistance = 1500
let inductance = 2e-6
let pass = 0
while pass < 12
  alter rhbm = $&resistance
  alter lhbm = $&inductance
  tran 10p 40n 0 5p uic
  let peak = vecmax(i(vshort))
  let level10 = 0.1*peak
  let level90 = 0.9*peak
  meas tran t10 when i(vshort)=$&level10 rise=1
  meas tran t90 when i(vshort)=$&level90 rise=1
  let rise = t90 - t10
  let resistance = resistance*peak/peak_target
  let inductance = inductance*rise_target/rise
  let pass = pass + 1
  destroy all
end
let hbm_resistance_ohm = resistance
let hbm_inductance_uh = inductance*1e6
echo "hbm_resistance_ohm = $&hbm_resistance_ohm"
echo "hbm_inductance_uh = $&hbm_inductance_uh"

* BENCH NETWORKS
alter rhbm = $&resistance
alter lhbm = $&inductance
tran 10p 600n 0 5p uic
let found_peak = vecmax(i(vshort))
let harsh_peak = vecmax(i(vharsh))
let mild_peak = vecmax(i(vmild))
let level10 = 0.1*found_peak
let level90 = 0.9*found_peak
meas tran found_t10 when i(vshort)=$&level10 rise=1
meas tran found_t90 when i(vshort)=$&level90 rise=1
let level10 = 0.1*harsh_peak
let level90 = 0.9*harsh_peak
let level_decay = exp(-1)*harsh_peak
meas tran harsh_t10 when i(vharsh)=$&level10 rise=1
meas tran harsh_t90 when i(vharsh)=$&level90 rise=1
meas tran harsh_tpeak max_at i(vharsh)
meas tran harsh_tdecay when i(vharsh)=$&level_decay fall=1
let level10 = 0.1*mild_peak
let level90 = 0.9*mild_peak
let level_decay = exp(-1)*mild_peak
meas tran mild_t10 when i(vmild)=$&level10 rise=1
meas tran mild_t90 when i(vmild)=$&level90 rise=1
meas tran mild_tpeak max_at i(vmild)
meas tran mild_tdecay when i(vmild)=$&level_decay fall=1

let found_peak_a = found_peak
let found_rise_ns = (found_t90 - found_t10)*1e9
let harsh_peak_a = harsh_peak
let harsh_rise_ns = (harsh_t90 - harsh_t10)*1e9
let harsh_decay_ns = (harsh_tdecay - harsh_tpeak)*1e9
let mild_peak_a = mild_peak
let mild_rise_ns = (mild_t90 - mild_t10)*1e9
let mild_decay_ns = (mild_tdecay - mild_tpeak)*1e9
echo "found_peak_a = $&found_peak_a"
echo "found_rise_ns = $&found_rise_ns"
echo "harsh_peak_a = $&harsh_peak_a"
echo "harsh_rise_ns = $&harsh_rise_ns"
echo "harsh_decay_ns = $&harsh_decay_ns"
echo "mild_peak_a = $&mild_peak_a"
echo "mild_rise_ns = $&mild_rise_ns"
echo "mild_decay_ns = $&mild_decay_ns"
.endc
.end

caequad TIA settling after a full-span code step

* supply and bias reference
vcc vcc 0 {vdd}
ibias ibias 0 100u
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias

* loads on the unused bias outputs
rbias_in ib_in 0 8k
rbias_loi ib_loi 0 8k
rbias_loq ib_loq 0 8k

* detector as the source, LO pins at their DC level, monitor ADC load
xpd vcc 0 vcc vcc vcc vcc det_p det_n ib_pd caequad_pd
xtia vcc 0 det_p det_n pd_p pd_n ib_tia caequad_tia
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p

* A differential 25 uA a side moves the pins about 150 mV at typical, the full trim span.
* The step goes up at 2 ns and down at 6 ns with a 20 ps edge, faster than any code pin.
idc det_n det_p dc 0
istep det_n det_p dc 0 pwl(0 -25u 2n -25u 2.02n 25u 6n 25u 6.02n -25u 10n -25u)

.control
* final values from operating points at both ends of the span
set missing = 0
alter idc dc=-25u
op
let low = v(pd_p) - v(pd_n)
set final_low = "$&low"
alter idc dc=25u
op
let high = v(pd_p) - v(pd_n)
set final_high = "$&high"
alter idc dc=0
echo "span $final_low to $final_high V"

* step response, worst distance from the final value from 1.5 ns after each step on
tran 1p 10n 0 5p
let swing = v(pd_p) - v(pd_n)
let error_up = abs(swing - $final_high)
let error_down = abs(swing - $final_low)
let settle_up = -1
let settle_down = -1
let peak_up = -1
let peak_down = 1
meas tran settle_up max error_up from=3.5n to=5.95n
meas tran settle_down max error_down from=7.5n to=9.95n
meas tran peak_up max swing from=2n to=6n
meas tran peak_down min swing from=6n to=10n
if settle_up < 0 or settle_down < 0 or peak_up < 0 or peak_down > 0
  echo "Error: a measure found no point, so no figure is printed"
  set missing = 1
end

if $missing = 0
  let settle_mv = 1e3*max(settle_up, settle_down)
  let overshoot_mv = 1e3*max(peak_up - $final_high, $final_low - peak_down)
  echo "settle_mv = $&settle_mv"
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end

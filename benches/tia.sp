caequad TIA local feedback loop gain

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

* Loop gain by Middlebrook's double injection at each booster's sense resistor (input to sense).
* The loop is inside the cell and ngspice has no probe element, so the series voltage injection is
* made as its Norton equivalent: a current j across the resistor acts as a source j*R in series with
* it. The injections carry no DC, so the bias point is that of the macro.
ijp det_p xtia.sense_p dc 0 ac 0
izp 0 det_p dc 0 ac 0
ijn det_n xtia.sense_n dc 0 ac 0
izn 0 det_n dc 0 ac 0

* copy of the sense resistor, for its value at this corner
ical 0 rcal 10u
xrcal rcal 0 0 rppd w=1e-6 l=7.4e-6 m=1 b=0

.control
op
let rsense = v(rcal)/10u
set rsense = "$&rsense"
echo "sense resistor $rsense ohm"

* loop gain of each side, keep the smaller margin
* A failed meas leaves the vector as it was, so each one is cleared first and checked after.
set pm_worst = 360
set ugf_worst = 0
set missing = 0
foreach side p n
  alter ij$side acmag=1
  ac dec 50 1meg 50g
  alter ij$side acmag=0
  let vy = v(det_$side)
  let tv = -vy/(vy + $rsense)
  set voltage_run = $curplot

  alter iz$side acmag=1
  ac dec 50 1meg 50g
  alter iz$side acmag=0
  let ix = (v(det_$side) - v(xtia.sense_$side))/$rsense
  let ti = (1 - ix)/ix
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = mag(loop)
  let phase = 180/pi*cph(loop)
  let gain_dc = 0
  let ugf = 0
  let phase_u = 1000
  meas ac gain_dc find magnitude at=1meg
  meas ac ugf when magnitude=1 fall=1
  if ugf > 0
    meas ac phase_u find phase at=$&ugf
  end
  if gain_dc <= 1 or ugf <= 0 or phase_u > 360
    echo "Error: side $side has no unity-gain crossing or no phase there"
    set missing = 1
  else
    let margin = 180 + phase_u
    echo "side $side: low-frequency loop gain $&gain_dc, unity gain at $&ugf Hz, margin $&margin deg"
    if margin < $pm_worst
      set pm_worst = "$&margin"
      set ugf_worst = "$&ugf"
    end
  end
end

* differential transimpedance into the ADC load
alter izp acmag=0.5
alter izn acmag=0.5
alter izn acphase=180
ac dec 50 1meg 50g
let zt = mag(v(pd_p) - v(pd_n))
let zt_dc = 0
let pole = 0
meas ac zt_dc find zt at=1meg
let zt_corner = zt_dc/sqrt(2)
if zt_dc > 0
  meas ac pole when zt=$&zt_corner fall=1
end
if zt_dc <= 0 or pole <= 0
  echo "Error: no transimpedance or no output pole found"
  set missing = 1
end

* print the figures only when every measure found its point
if $missing = 0
  let ugf_mhz = $ugf_worst/1e6
  let zt_kohm = zt_dc/1e3
  let pole_mhz = pole/1e6
  echo "pm_deg = $pm_worst"
  echo "ugf_mhz = $&ugf_mhz"
  echo "zt_kohm = $&zt_kohm"
  echo "pole_mhz = $&pole_mhz"
else
  echo "Error: a measure found no point, so no figure is printed"
end

.endc
.end

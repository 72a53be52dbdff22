caequad trim steps at 33 GHz

.include ../spice/caequad.spice
.include loads.spice

.param code=15

* supplies and bias reference
vcc vcc 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100u

* trim code pins, code4 is the MSB
vcode4 code4 0 {vdd*floor(code/16)}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}

* LO source, 0 dBm available from 100 ohm differential
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rsource_p src_p lo_p 50
rsource_n src_n lo_n 50

xdut vcc 0 lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n caequad

* mixer quads and monitor ADC
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p

.control
save v(xdut.ppf_i_p) v(xdut.ppf_i_n) v(xdut.ppf_q_p) v(xdut.ppf_q_n) v(xdut.ppf_in_p) v(xdut.ppf_in_n) v(xdut.vcm)
let phases = vector(32)
let phases_28g = vector(32)
let phases_38g = vector(32)
let amplitudes = vector(32)
set results = $curplot

* step the code at 28, 33 and 38 GHz, the phase reads 90 degrees when balanced
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 3 28g 38g
  let vi = v(xdut.ppf_i_p) - v(xdut.ppf_i_n)
  let vq = v(xdut.ppf_q_p) - v(xdut.ppf_q_n)
  let phase = 180 / pi * ph(vi / vq)
  let amplitude = db(vq / vi)
  let phase_low = phase[0]
  let phase_mid = phase[1]
  let phase_high = phase[2]
  let amplitude_mid = amplitude[1]
  set phase_28g = $&phase_low
  set phase = $&phase_mid
  set phase_38g = $&phase_high
  set amplitude = $&amplitude_mid
  if $c = 15
    let loss = db((v(xdut.ppf_in_p) - v(xdut.ppf_in_n)) / vi)
    let loss_mid = loss[1]
    set loss = $&loss_mid
  end
  setplot $results
  let phases[$c] = $phase
  let phases_28g[$c] = $phase_28g
  let phases_38g[$c] = $phase_38g
  let amplitudes[$c] = $amplitude
end

* check the bias point once, at the balanced code
alterparam code = 15
reset
op
let vcm_v = v(xdut.vcm)
let base_offset_v = v(xdut.ppf_i_p) - v(xdut.vcm)
set vcm = $&vcm_v
set offset = $&base_offset_v
setplot $results

* steps, range and monotonicity
let steps = phases[1,31] - phases[0,30]
let steps_28g = phases_28g[1,31] - phases_28g[0,30]
let steps_38g = phases_38g[1,31] - phases_38g[0,30]
let step_max_deg = vecmax(abs(steps))
let step_min_deg = vecmin(abs(steps))
let step_max_28g_deg = vecmax(abs(steps_28g))
let step_max_38g_deg = vecmax(abs(steps_38g))
let monotonic = (vecmin(steps) gt 0) or (vecmax(steps) lt 0)
let range_low_deg = phases[1] - phases[15]
let range_high_deg = phases[30] - phases[15]
let balance15_deg = phases[15] - 90
let q_amp_db_per_deg = (amplitudes[30] - amplitudes[1]) / (phases[30] - phases[1])
let ppf_loss_db = $loss
let vcm_v = $vcm
let base_offset_v = $offset
print step_max_deg step_min_deg step_max_28g_deg step_max_38g_deg monotonic
print range_low_deg range_high_deg balance15_deg q_amp_db_per_deg ppf_loss_db vcm_v base_offset_v

.endc
.end

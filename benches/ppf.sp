caequad PPF core trim steps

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

* bias cell, input buffer and its tank in front
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias
xin vcc 0 lo_p lo_n tank_p tank_n in_p in_n ib_in caequad_inbuf
xlin_p vcc tank_p caequad_coil l={coil_input}
xlin_n vcc tank_n caequad_coil l={coil_input}

* the core under test
xppf vcc 0 in_p in_n base_i_p base_i_n base_q_p base_q_n vcm code4 code3 code2 code1 code0 caequad_ppf

* output coils to vcm, with the macro's value from the coil model
xlpi_p base_i_p vcm caequad_coil l={coil_ppf}
xlpi_n base_i_n vcm caequad_coil l={coil_ppf}
xlpq_p base_q_p vcm caequad_coil l={coil_ppf}
xlpq_n base_q_n vcm caequad_coil l={coil_ppf}

* LO buffers with their tanks and mixer quads behind
* The detector is left out because the cascoded output stage hides its load from the bases.
xloi vcc 0 base_i_p base_i_n i_p i_n ib_loi caequad_lobuf
xloq vcc 0 base_q_p base_q_n q_p q_n ib_loq caequad_lobuf
xli_p vcc i_p caequad_coil l={coil_lo}
xli_n vcc i_n caequad_coil l={coil_lo}
xlq_p vcc q_p caequad_coil l={coil_lo}
xlq_n vcc q_n caequad_coil l={coil_lo}
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad

* load the detector and TIA bias outputs
xrpd ib_pd 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
xrtia ib_tia 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0

.control
save base_i_p base_i_n base_q_p base_q_n
let phases28 = vector(32)
let phases33 = vector(32)
let phases38 = vector(32)
set results = $curplot

* step the code at 28, 33 and 38 GHz, the phase reads 90 degrees when balanced
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 3 28g 38g
  let vi = v(base_i_p) - v(base_i_n)
  let vq = v(base_q_p) - v(base_q_n)
  let phase = 180 / pi * ph(vi / vq)
  let phase28 = phase[0]
  let phase33 = phase[1]
  let phase38 = phase[2]
  set phase28 = $&phase28
  set phase33 = $&phase33
  set phase38 = $&phase38
  setplot $results
  let phases28[$c] = $phase28
  let phases33[$c] = $phase33
  let phases38[$c] = $phase38
end

* largest step at each frequency
let steps28 = phases28[1,31] - phases28[0,30]
let steps33 = phases33[1,31] - phases33[0,30]
let steps38 = phases38[1,31] - phases38[0,30]
let step_max_deg = vecmax(abs(steps33))
let step_min_deg = vecmin(abs(steps33))
let step_max_28ghz_deg = vecmax(abs(steps28))
let step_max_38ghz_deg = vecmax(abs(steps38))
let monotonic = (vecmin(steps33) gt 0) or (vecmax(steps33) lt 0)
let balance15_deg = abs(phases33[15] - 90)
print step_max_deg step_min_deg step_max_28ghz_deg step_max_38ghz_deg monotonic balance15_deg

.endc
.end

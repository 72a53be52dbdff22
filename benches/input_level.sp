caequad input level

.include ../spice/coil.spice
.include loads.spice

.param lo_dbm=0 flo=33g code=15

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

* LO source, lo_dbm available from 100 ohm differential
vlo_p src_p 0 sin(0 {0.4472*10**(lo_dbm/20)} {flo} 0 0 0)
vlo_n src_n 0 sin(0 {0.4472*10**(lo_dbm/20)} {flo} 0 0 180)
rsource_p src_p lo_p 50
rsource_n src_n lo_n 50

* carries the LO frequency into the control section
vflo flo 0 {flo}

* bias cell, input buffer and its tank
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias
xin vcc 0 lo_p lo_n tank_p tank_n in_p in_n ib_in caequad_inbuf
xlin_p vcc tank_p caequad_coil l={coil_input}
xlin_n vcc tank_n caequad_coil l={coil_input}

* polyphase filter and its output coils
xppf vcc 0 in_p in_n base_i_p base_i_n base_q_p base_q_n vcm code4 code3 code2 code1 code0 caequad_ppf
xlpi_p base_i_p vcm caequad_coil l={coil_ppf}
xlpi_n base_i_n vcm caequad_coil l={coil_ppf}
xlpq_p base_q_p vcm caequad_coil l={coil_ppf}
xlpq_n base_q_n vcm caequad_coil l={coil_ppf}

* LO buffers with their tanks and mixer quads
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
save in_p in_n xin.bp xin.bn xin.en xin.ep flo
op
let lo_hz = v(flo)
set frequency = $&lo_hz

* 1 ns with the LO on, read over the last 16 whole periods
tran 0.5p 1n 0 1p
linearize in_p in_n xin.bp xin.bn xin.en xin.ep
let start_s = 1n - 16 / $frequency
set start = $&start_s
let window = time ge $start
let w = 2 * pi * $frequency * time

* input pair base-collector voltage, both devices
let vbc_p = v(xin.bp) - v(xin.en)
let vbc_n = v(xin.bn) - v(xin.ep)
let vbc_p_max = vecmax(window * vbc_p - (1 - window) * 10)
let vbc_n_max = vecmax(window * vbc_n - (1 - window) * 10)
let vbc_in_max_v = (vbc_p_max gt vbc_n_max) * vbc_p_max + (vbc_p_max le vbc_n_max) * vbc_n_max

* differential amplitude at the PPF input, fundamental and peak
let vin = v(in_p) - v(in_n)
let ppf_in_mv = 2000 * sqrt(mean(window * vin * cos(w))^2 + mean(window * vin * sin(w))^2) / mean(window)
let ppf_in_peak_mv = 1000 * vecmax(abs(window * vin))
print vbc_in_max_v ppf_in_mv ppf_in_peak_mv

.endc
.end

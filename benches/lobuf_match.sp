caequad LO buffer I/Q amplitude match

.include ../spice/caequad.spice
.include loads.spice

* drive gives about 120 mV at the bases at typical, the chain's least base amplitude there
.param flo=33g drive=0.25 qstep=0

* supplies and bias reference
vcc vcc 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100u

* bias cell, so that its mirror outputs to the two LO buffers mismatch too
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias
xrin ib_in 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
xrpd ib_pd 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
xrtia ib_tia 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0

* PPF output stand-in: equal sources on vcm behind 200 ohm, with the output coils and
* a fixed capacitance for the wiring and banks that they tune out
vsi_p si_p vcm sin(0 {drive/2} {flo} 0 0 0)
vsi_n si_n vcm sin(0 {drive/2} {flo} 0 0 180)
vsq_p sq_p vcm sin(0 {drive/2*10**(0.04*qstep)} {flo} 0 0 90)
vsq_n sq_n vcm sin(0 {drive/2*10**(0.04*qstep)} {flo} 0 0 270)
rsi_p si_p base_i_p 200
rsi_n si_n base_i_n 200
rsq_p sq_p base_q_p 200
rsq_n sq_n base_q_n 200
cwi_p base_i_p 0 75f
cwi_n base_i_n 0 75f
cwq_p base_q_p 0 75f
cwq_n base_q_n 0 75f
xlpi_p base_i_p vcm caequad_coil l={coil_ppf}
xlpi_n base_i_n vcm caequad_coil l={coil_ppf}
xlpq_p base_q_p vcm caequad_coil l={coil_ppf}
xlpq_n base_q_n vcm caequad_coil l={coil_ppf}

* carries the LO frequency into the control section
vflo flo 0 {flo}

* LO buffers with their tanks and mixer quads
xloi vcc 0 base_i_p base_i_n i_p i_n ib_loi caequad_lobuf
xloq vcc 0 base_q_p base_q_n q_p q_n ib_loq caequad_lobuf
xli_p vcc i_p caequad_coil l={coil_lo}
xli_n vcc i_n caequad_coil l={coil_lo}
xlq_p vcc q_p caequad_coil l={coil_lo}
xlq_n vcc q_n caequad_coil l={coil_lo}
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad

.control
save i_p i_n q_p q_n base_i_p base_i_n base_q_p base_q_n xloi.mid_p xloi.mid_n xloq.mid_p xloq.mid_n
+ xloi.s2 xloq.s2 xloi.t1 xloq.t1 flo vcc#branch
set results = $curplot

* tail drops at the bias point, across each tail's own resistor
op
let lo_hz = v(flo)
set frequency = $&lo_hz
let tail_out_mismatch_pct = 100 * (v(xloq.s2) / v(xloi.s2) - 1)
let tail_pre_mismatch_pct = 100 * (v(xloq.t1) / v(xloi.t1) - 1)
let supply_ma = -1000 * i(vcc)
set tail_out = $&tail_out_mismatch_pct
set tail_pre = $&tail_pre_mismatch_pct
set supply = $&supply_ma

* equal drive, then Q driven 0.8 dB above I to read the compression, 20 whole periods from 0.6 ns
foreach step 0 1
  alterparam qstep = $step
  reset
  let stop_s = 0.6n + 20 / $frequency
  set stop = $&stop_s
  tran 0.5p $stop 0 1p
  linearize i_p i_n q_p q_n base_i_p base_i_n base_q_p base_q_n xloi.mid_p xloi.mid_n xloq.mid_p xloq.mid_n
  let window = time ge 0.6n
  let w = 2 * pi * $frequency * time
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let bi = v(base_i_p) - v(base_i_n)
  let bq = v(base_q_p) - v(base_q_n)
  let mi = v(xloi.mid_n) - v(xloi.mid_p)
  let mq = v(xloq.mid_n) - v(xloq.mid_p)
  let ai = 2 * sqrt(mean(window * vi * cos(w))^2 + mean(window * vi * sin(w))^2) / mean(window)
  let aq = 2 * sqrt(mean(window * vq * cos(w))^2 + mean(window * vq * sin(w))^2) / mean(window)
  let abi = 2 * sqrt(mean(window * bi * cos(w))^2 + mean(window * bi * sin(w))^2) / mean(window)
  let abq = 2 * sqrt(mean(window * bq * cos(w))^2 + mean(window * bq * sin(w))^2) / mean(window)
  let ami = 2 * sqrt(mean(window * mi * cos(w))^2 + mean(window * mi * sin(w))^2) / mean(window)
  let amq = 2 * sqrt(mean(window * mq * cos(w))^2 + mean(window * mq * sin(w))^2) / mean(window)
  let out_db = db(aq / ai)
  let base_db = db(abq / abi)
  let mid_db = db(amq / ami)
  let out_mv = 1000 * min(ai, aq)
  let base_mv = 1000 * min(abi, abq)
  set out_db_$step = $&out_db
  set base_db_$step = $&base_db
  set mid_db_$step = $&mid_db
  set out_mv_$step = $&out_mv
  set base_mv_$step = $&base_mv
  setplot $results
end

* amplitude error from the buffers alone, and their compression of a 0.8 dB input error
let amp_err_db = abs($out_db_0)
let amp_err_signed_db = $out_db_0
let mid_err_signed_db = $mid_db_0
let base_err_db = abs($base_db_0)
let swing_mv = $out_mv_0
let base_mv = $base_mv_0
let compression = ($base_db_1 - $base_db_0) / ($out_db_1 - $out_db_0)
let compression_pre = ($base_db_1 - $base_db_0) / ($mid_db_1 - $mid_db_0)
let tail_out_mismatch_pct = $tail_out
let tail_pre_mismatch_pct = $tail_pre
let supply_ma = $supply
print amp_err_db amp_err_signed_db mid_err_signed_db base_err_db swing_mv base_mv
print compression compression_pre tail_out_mismatch_pct tail_pre_mismatch_pct supply_ma

.endc
.end

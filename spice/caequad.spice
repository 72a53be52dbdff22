* caequad top level

* coil load, Q = 10 at 33 GHz
.include coil.spice

.subckt caequad vcc gnd lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n

* bias references
xbias vcc gnd ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias

* input buffer and its tank
xin vcc gnd lo_p lo_n tank_p tank_n ppf_in_p ppf_in_n ib_in caequad_inbuf
xlin_p vcc tank_p caequad_coil l={coil_input}
xlin_n vcc tank_n caequad_coil l={coil_input}

* polyphase filter with trim banks
xppf vcc gnd ppf_in_p ppf_in_n ppf_i_p ppf_i_n ppf_q_p ppf_q_n vcm code4 code3 code2 code1 code0 caequad_ppf

* output coils tune out the LO buffer bases and the banks, returned to vcm to keep the bias
xlpi_p ppf_i_p vcm caequad_coil l={coil_ppf}
xlpi_n ppf_i_n vcm caequad_coil l={coil_ppf}
xlpq_p ppf_q_p vcm caequad_coil l={coil_ppf}
xlpq_n ppf_q_n vcm caequad_coil l={coil_ppf}

* LO buffers and their tanks
xloi vcc gnd ppf_i_p ppf_i_n i_p i_n ib_loi caequad_lobuf
xloq vcc gnd ppf_q_p ppf_q_n q_p q_n ib_loq caequad_lobuf
xli_p vcc i_p caequad_coil l={coil_lo}
xli_n vcc i_n caequad_coil l={coil_lo}
xlq_p vcc q_p caequad_coil l={coil_lo}
xlq_n vcc q_n caequad_coil l={coil_lo}

* phase detector and TIA
xpd vcc gnd i_p i_n q_p q_n det_p det_n ib_pd caequad_pd
xtia vcc gnd det_p det_n pd_p pd_n ib_tia caequad_tia
.ends caequad

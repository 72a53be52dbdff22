* hand-written case for the plot tests
* caequad_ppf, extracted by Magic
.subckt caequad_ppf vcc gnd
.ends

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad phase detector} -400 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=i_p}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=i_n}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=q_p}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=q_n}
C {devices/opin.sym} -400 -380 0 0 {name=p7 lab=out_p}
C {devices/opin.sym} -400 -360 0 0 {name=p8 lab=out_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p9 lab=ib}
T {bias from ib: tails, quad base level, transconductor base level} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.75p ad=22.5p ps=152.7u pd=101.8u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {reference diode, 100 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MTA l=2u w=600u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=146.2p ad=135p ps=661.7u pd=610.8u}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ta}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {tail A, 600 uA; wide for Vds margin at slow_cold} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTB l=2u w=600u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=146.2p ad=135p ps=661.7u pd=610.8u}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=tb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=gnd}
T {tail B, same as A; area keeps the two gains equal} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNQ l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.25p ad=11.25p ps=50.9u pd=50.9u}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=gnd}
T {25 uA through the quad base resistor} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNE l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.25p ad=11.25p ps=50.9u pd=50.9u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tcb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=gnd}
T {25 uA emitter follower bias} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RQB w=1e-6 l=44e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 lab=qb}
T {quad bases about 0.3 V below vcc} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QEa model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=qb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=tcb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l26 lab=gnd}
T {level shift unit a, one Vbe below the quad bases} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QEb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l27 lab=vcc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=qb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=tcb}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l30 lab=gnd}
T {level shift unit b, one Vbe below the quad bases} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QEc model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l31 lab=vcc}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l32 lab=qb}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l33 lab=tcb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l34 lab=gnd}
T {level shift unit c, one Vbe below the quad bases} 2360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QEd model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l36 lab=qb}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l37 lab=tcb}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l38 lab=gnd}
T {level shift unit d, one Vbe below the quad bases} 2660 45 0 0 0.2 0.2 {}
T {LO coupling: each LO pin drives one quad port and one transconductor port} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RSAI_P w=8e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l39 lab=aq_p_c}
C {devices/lab_pin.sym} 0 290 0 0 {name=l40 lab=aq_p}
T {about 330 ohm on a wide strip; delays the quad drive toward the transconductor path} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=CAI_P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l41 lab=i_p}
C {devices/lab_pin.sym} 300 290 0 0 {name=l42 lab=aq_p_c}
T {150 fF quad drive} 260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=RSAI_N w=8e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l43 lab=aq_n_c}
C {devices/lab_pin.sym} 600 290 0 0 {name=l44 lab=aq_n}
T {about 330 ohm on a wide strip; delays the quad drive toward the transconductor path} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CAI_N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l45 lab=i_n}
C {devices/lab_pin.sym} 900 290 0 0 {name=l46 lab=aq_n_c}
T {150 fF quad drive} 860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=RSBQ_P w=8e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l47 lab=bq_p_c}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l48 lab=bq_p}
T {about 330 ohm on a wide strip; delays the quad drive toward the transconductor path} 1160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=CBQ_P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l49 lab=q_p}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l50 lab=bq_p_c}
T {150 fF quad drive} 1460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RSBQ_N w=8e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l51 lab=bq_n_c}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l52 lab=bq_n}
T {about 330 ohm on a wide strip; delays the quad drive toward the transconductor path} 1760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=CBQ_N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l53 lab=q_n}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l54 lab=bq_n_c}
T {150 fF quad drive} 2060 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 260 0 0 {name=CAQ_P model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l55 lab=q_p}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l56 lab=at_p}
T {18 fF; a light drive keeps Cbc feedthrough low} 2360 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 260 0 0 {name=CAQ_N model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l57 lab=q_n}
C {devices/lab_pin.sym} 2700 290 0 0 {name=l58 lab=at_n}
T {18 fF; a light drive keeps Cbc feedthrough low} 2660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 260 0 0 {name=CBI_P model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l59 lab=i_p}
C {devices/lab_pin.sym} 3000 290 0 0 {name=l60 lab=bt_p}
T {18 fF; a light drive keeps Cbc feedthrough low} 2960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 260 0 0 {name=CBI_N model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l61 lab=i_n}
C {devices/lab_pin.sym} 3300 290 0 0 {name=l62 lab=bt_n}
T {18 fF; a light drive keeps Cbc feedthrough low} 3260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RAQ_P w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l63 lab=qb}
C {devices/lab_pin.sym} 0 550 0 0 {name=l64 lab=aq_p}
T {5 kohm, light load on the LO} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RAQ_N w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 300 550 0 0 {name=l66 lab=aq_n}
T {5 kohm, light load on the LO} 260 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RBQ_P w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l67 lab=qb}
C {devices/lab_pin.sym} 600 550 0 0 {name=l68 lab=bq_p}
T {5 kohm, light load on the LO} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RBQ_N w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l69 lab=qb}
C {devices/lab_pin.sym} 900 550 0 0 {name=l70 lab=bq_n}
T {5 kohm, light load on the LO} 860 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RAT_P w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l71 lab=tcb}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l72 lab=at_p}
T {5 kohm, light load on the LO} 1160 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=RAT_N w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l73 lab=tcb}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l74 lab=at_n}
T {5 kohm, light load on the LO} 1460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=RBT_P w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l75 lab=tcb}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l76 lab=bt_p}
T {5 kohm, light load on the LO} 1760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=RBT_N w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l77 lab=tcb}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l78 lab=bt_n}
T {5 kohm, light load on the LO} 2060 565 0 0 0.2 0.2 {}
T {multiplier A: I on the quad, Q on the transconductor} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QTA1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l79 lab=xa1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l80 lab=at_p}
C {devices/lab_pin.sym} 20 810 0 1 {name=l81 lab=ea}
C {devices/lab_pin.sym} 20 780 0 1 {name=l82 lab=gnd}
T {transconductor unit a, 62 uA} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=QTA1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l83 lab=xa1}
C {devices/lab_pin.sym} 280 780 0 0 {name=l84 lab=at_p}
C {devices/lab_pin.sym} 320 810 0 1 {name=l85 lab=ea}
C {devices/lab_pin.sym} 320 780 0 1 {name=l86 lab=gnd}
T {transconductor unit b, 62 uA} 260 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=QTA1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l87 lab=xa1}
C {devices/lab_pin.sym} 580 780 0 0 {name=l88 lab=at_p}
C {devices/lab_pin.sym} 620 810 0 1 {name=l89 lab=ea}
C {devices/lab_pin.sym} 620 780 0 1 {name=l90 lab=gnd}
T {transconductor unit c, 62 uA} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 780 0 0 {name=QTA1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l91 lab=xa1}
C {devices/lab_pin.sym} 880 780 0 0 {name=l92 lab=at_p}
C {devices/lab_pin.sym} 920 810 0 1 {name=l93 lab=ea}
C {devices/lab_pin.sym} 920 780 0 1 {name=l94 lab=gnd}
T {transconductor unit d, 62 uA} 860 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=QTA2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l95 lab=xa2}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l96 lab=at_n}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l97 lab=ea}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l98 lab=gnd}
T {transconductor unit a, 62 uA} 1160 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=QTA2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l99 lab=xa2}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l100 lab=at_n}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l101 lab=ea}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l102 lab=gnd}
T {transconductor unit b, 62 uA} 1460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 780 0 0 {name=QTA2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l103 lab=xa2}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l104 lab=at_n}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l105 lab=ea}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l106 lab=gnd}
T {transconductor unit c, 62 uA} 1760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 780 0 0 {name=QTA2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l107 lab=xa2}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l108 lab=at_n}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l109 lab=ea}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l110 lab=gnd}
T {transconductor unit d, 62 uA} 2060 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QA1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l111 lab=out_p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l112 lab=aq_p}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l113 lab=xa1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l114 lab=gnd}
T {quad unit a, 62 uA when on} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1040 0 0 {name=QA1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l115 lab=out_p}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l116 lab=aq_p}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l117 lab=xa1}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l118 lab=gnd}
T {quad unit b, 62 uA when on} 260 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=QA1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l119 lab=out_p}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l120 lab=aq_p}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l121 lab=xa1}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l122 lab=gnd}
T {quad unit c, 62 uA when on} 560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1040 0 0 {name=QA1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l123 lab=out_p}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l124 lab=aq_p}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l125 lab=xa1}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l126 lab=gnd}
T {quad unit d, 62 uA when on} 860 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=QA2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l127 lab=out_n}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l128 lab=aq_n}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l129 lab=xa1}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l130 lab=gnd}
T {quad unit a, 62 uA when on} 1160 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1040 0 0 {name=QA2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l131 lab=out_n}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l132 lab=aq_n}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l133 lab=xa1}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l134 lab=gnd}
T {quad unit b, 62 uA when on} 1460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1040 0 0 {name=QA2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l135 lab=out_n}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l136 lab=aq_n}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l137 lab=xa1}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l138 lab=gnd}
T {quad unit c, 62 uA when on} 1760 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1040 0 0 {name=QA2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l139 lab=out_n}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l140 lab=aq_n}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l141 lab=xa1}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l142 lab=gnd}
T {quad unit d, 62 uA when on} 2060 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QA3a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l143 lab=out_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l144 lab=aq_p}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l145 lab=xa2}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l146 lab=gnd}
T {quad unit a, 62 uA when on} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=QA3b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l147 lab=out_n}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l148 lab=aq_p}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l149 lab=xa2}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l150 lab=gnd}
T {quad unit b, 62 uA when on} 260 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=QA3c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l151 lab=out_n}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l152 lab=aq_p}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l153 lab=xa2}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l154 lab=gnd}
T {quad unit c, 62 uA when on} 560 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1300 0 0 {name=QA3d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l155 lab=out_n}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l156 lab=aq_p}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l157 lab=xa2}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l158 lab=gnd}
T {quad unit d, 62 uA when on} 860 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=QA4a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l159 lab=out_p}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l160 lab=aq_n}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l161 lab=xa2}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l162 lab=gnd}
T {quad unit a, 62 uA when on} 1160 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1300 0 0 {name=QA4b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l163 lab=out_p}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l164 lab=aq_n}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l165 lab=xa2}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l166 lab=gnd}
T {quad unit b, 62 uA when on} 1460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1300 0 0 {name=QA4c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l167 lab=out_p}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l168 lab=aq_n}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l169 lab=xa2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l170 lab=gnd}
T {quad unit c, 62 uA when on} 1760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1300 0 0 {name=QA4d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l171 lab=out_p}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l172 lab=aq_n}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l173 lab=xa2}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l174 lab=gnd}
T {quad unit d, 62 uA when on} 2060 1345 0 0 0.2 0.2 {}
T {multiplier B: Q on the quad, I on the transconductor} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QTB1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l175 lab=xb1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l176 lab=bt_p}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l177 lab=eb}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l178 lab=gnd}
T {transconductor unit a, 62 uA} -40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1560 0 0 {name=QTB1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l179 lab=xb1}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l180 lab=bt_p}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l181 lab=eb}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l182 lab=gnd}
T {transconductor unit b, 62 uA} 260 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1560 0 0 {name=QTB1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l183 lab=xb1}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l184 lab=bt_p}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l185 lab=eb}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l186 lab=gnd}
T {transconductor unit c, 62 uA} 560 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1560 0 0 {name=QTB1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l187 lab=xb1}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l188 lab=bt_p}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l189 lab=eb}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l190 lab=gnd}
T {transconductor unit d, 62 uA} 860 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1560 0 0 {name=QTB2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l191 lab=xb2}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l192 lab=bt_n}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l193 lab=eb}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l194 lab=gnd}
T {transconductor unit a, 62 uA} 1160 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1560 0 0 {name=QTB2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l195 lab=xb2}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l196 lab=bt_n}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l197 lab=eb}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l198 lab=gnd}
T {transconductor unit b, 62 uA} 1460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1560 0 0 {name=QTB2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l199 lab=xb2}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l200 lab=bt_n}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l201 lab=eb}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l202 lab=gnd}
T {transconductor unit c, 62 uA} 1760 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1560 0 0 {name=QTB2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l203 lab=xb2}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l204 lab=bt_n}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l205 lab=eb}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l206 lab=gnd}
T {transconductor unit d, 62 uA} 2060 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=QB1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l207 lab=out_p}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l208 lab=bq_p}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l209 lab=xb1}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l210 lab=gnd}
T {quad unit a, 62 uA when on} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1820 0 0 {name=QB1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l211 lab=out_p}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l212 lab=bq_p}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l213 lab=xb1}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l214 lab=gnd}
T {quad unit b, 62 uA when on} 260 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1820 0 0 {name=QB1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l215 lab=out_p}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l216 lab=bq_p}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l217 lab=xb1}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l218 lab=gnd}
T {quad unit c, 62 uA when on} 560 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1820 0 0 {name=QB1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l219 lab=out_p}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l220 lab=bq_p}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l221 lab=xb1}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l222 lab=gnd}
T {quad unit d, 62 uA when on} 860 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1820 0 0 {name=QB2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l223 lab=out_n}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l224 lab=bq_n}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l225 lab=xb1}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l226 lab=gnd}
T {quad unit a, 62 uA when on} 1160 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1820 0 0 {name=QB2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l227 lab=out_n}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l228 lab=bq_n}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l229 lab=xb1}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l230 lab=gnd}
T {quad unit b, 62 uA when on} 1460 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1820 0 0 {name=QB2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l231 lab=out_n}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l232 lab=bq_n}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l233 lab=xb1}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l234 lab=gnd}
T {quad unit c, 62 uA when on} 1760 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1820 0 0 {name=QB2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l235 lab=out_n}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l236 lab=bq_n}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l237 lab=xb1}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l238 lab=gnd}
T {quad unit d, 62 uA when on} 2060 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2080 0 0 {name=QB3a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l239 lab=out_n}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l240 lab=bq_p}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l241 lab=xb2}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l242 lab=gnd}
T {quad unit a, 62 uA when on} -40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 2080 0 0 {name=QB3b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l243 lab=out_n}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l244 lab=bq_p}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l245 lab=xb2}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l246 lab=gnd}
T {quad unit b, 62 uA when on} 260 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 2080 0 0 {name=QB3c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l247 lab=out_n}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l248 lab=bq_p}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l249 lab=xb2}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l250 lab=gnd}
T {quad unit c, 62 uA when on} 560 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 2080 0 0 {name=QB3d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l251 lab=out_n}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l252 lab=bq_p}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l253 lab=xb2}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l254 lab=gnd}
T {quad unit d, 62 uA when on} 860 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2080 0 0 {name=QB4a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l255 lab=out_p}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l256 lab=bq_n}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l257 lab=xb2}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l258 lab=gnd}
T {quad unit a, 62 uA when on} 1160 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2080 0 0 {name=QB4b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l259 lab=out_p}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l260 lab=bq_n}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l261 lab=xb2}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l262 lab=gnd}
T {quad unit b, 62 uA when on} 1460 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2080 0 0 {name=QB4c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l263 lab=out_p}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l264 lab=bq_n}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l265 lab=xb2}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l266 lab=gnd}
T {quad unit c, 62 uA when on} 1760 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2080 0 0 {name=QB4d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l267 lab=out_p}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l268 lab=bq_n}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l269 lab=xb2}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l270 lab=gnd}
T {quad unit d, 62 uA when on} 2060 2125 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2340 0 0 {name=Cwire_i_p m=1 value=10f}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l271 lab=i_p}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l272 lab=gnd}
T {estimated wire load} -40 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2340 0 0 {name=Cwire_i_n m=1 value=10f}
C {devices/lab_pin.sym} 300 2310 0 0 {name=l273 lab=i_n}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l274 lab=gnd}
T {estimated wire load} 260 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2340 0 0 {name=Cwire_q_p m=1 value=10f}
C {devices/lab_pin.sym} 600 2310 0 0 {name=l275 lab=q_p}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l276 lab=gnd}
T {estimated wire load} 560 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2340 0 0 {name=Cwire_q_n m=1 value=10f}
C {devices/lab_pin.sym} 900 2310 0 0 {name=l277 lab=q_n}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l278 lab=gnd}
T {estimated wire load} 860 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2340 0 0 {name=Cwire_out_p m=1 value=15f}
C {devices/lab_pin.sym} 1200 2310 0 0 {name=l279 lab=out_p}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l280 lab=gnd}
T {estimated wire load} 1160 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2340 0 0 {name=Cwire_out_n m=1 value=15f}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l281 lab=out_n}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l282 lab=gnd}
T {estimated wire load} 1460 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RTA w=3e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l1900 lab=ea}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l1901 lab=ta}
T {200 ohm; lifts the tail impedance at 2f above the pair} 260 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -250 0 0 {name=RTB w=3e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l1902 lab=eb}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l1903 lab=tb}
T {200 ohm; lifts the tail impedance at 2f above the pair} 560 -205 0 0 0.2 0.2 {}
T {transconductor base shunts} 0 3100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=CTA_P model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l1950 lab=at_p}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l1951 lab=gnd}
T {19 fF; less 2f common mode reaches the pair} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3200 0 0 {name=CTA_N model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l1952 lab=at_n}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l1953 lab=gnd}
T {19 fF; less 2f common mode reaches the pair} 260 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3200 0 0 {name=CTB_P model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3170 0 0 {name=l1954 lab=bt_p}
C {devices/lab_pin.sym} 600 3230 0 0 {name=l1955 lab=gnd}
T {19 fF; less 2f common mode reaches the pair} 560 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3200 0 0 {name=CTB_N model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3170 0 0 {name=l1956 lab=bt_n}
C {devices/lab_pin.sym} 900 3230 0 0 {name=l1957 lab=gnd}
T {19 fF; less 2f common mode reaches the pair} 860 3245 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad folded TIA} -400 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -400 -420 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=ib}
T {bias from ib} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.5p ad=9p ps=62.7u pd=41.8u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {reference diode, 100 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNP l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9p ad=4.5p ps=41.8u pd=20.9u}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {50 uA into the source diode} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.5p ad=4.5p ps=20.9u pd=20.9u}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=gnd}
T {25 uA through the input level resistor} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RREF w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=vref}
T {input level 0.4 V below vcc} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPD l=3u w=80u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=36p ad=18p ps=161.8u pd=80.9u}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=pg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 lab=vcc}
T {source diode, 1/14 of a source} 1160 45 0 0 0.2 0.2 {}
T {matched current sources into the detector collectors} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MSP l=3u w=1120u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=270p ad=252p ps=1214u pd=1133u}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=in_p}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=vcc}
T {700 uA; 3360 um2 for 0.1 % match} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MSN l=3u w=1120u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=270p ad=252p ps=1214u pd=1133u}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 lab=in_n}
C {devices/lab_pin.sym} 280 260 0 0 {name=l24 lab=pg}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 320 260 0 1 {name=l26 lab=vcc}
T {700 uA; 3360 um2 for 0.1 % match} 260 305 0 0 0.2 0.2 {}
T {common gate and booster, p side} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RSP w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l27 lab=in_p}
C {devices/lab_pin.sym} 0 550 0 0 {name=l28 lab=sense_p}
T {2 kohm sense resistor; loop-gain break point} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 520 0 0 {name=QBP1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 lab=d_p}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 lab=sense_p}
C {devices/lab_pin.sym} 320 550 0 1 {name=l31 lab=e1_p}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 lab=gnd}
T {booster input} 260 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 520 0 0 {name=QBP2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 490 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 580 520 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 620 550 0 1 {name=l35 lab=e2_p}
C {devices/lab_pin.sym} 620 520 0 1 {name=l36 lab=gnd}
T {booster reference side} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=REP1 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l37 lab=e1_p}
C {devices/lab_pin.sym} 900 550 0 0 {name=l38 lab=t_p}
T {degeneration sets loop gain near 3} 860 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=REP2 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l39 lab=e2_p}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l40 lab=t_p}
T {degeneration, reference side} 1160 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=MTP l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.8p ad=5.4p ps=49.8u pd=24.9u}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l41 lab=t_p}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l44 lab=gnd}
T {60 uA booster tail} 1460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=RLP w=0.5e-6 l=25.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l45 lab=vcc}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l46 lab=d_p}
T {booster load, 0.4 V drop} 1760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 520 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l48 lab=d_p}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l49 lab=g_p}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l50 lab=gnd}
T {follower drives the gate one Vbe down} 2060 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=MFP l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=5.4p ps=24.9u pd=24.9u}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l51 lab=g_p}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l52 lab=ib}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l54 lab=gnd}
T {30 uA follower bias} 2360 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 520 0 0 {name=MCP l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=13.5p ps=83.6u pd=62.7u}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l55 lab=load_p}
C {devices/lab_pin.sym} 2680 520 0 0 {name=l56 lab=g_p}
C {devices/lab_pin.sym} 2720 490 0 1 {name=l57 lab=in_p}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l58 lab=in_p}
T {common gate, 100 uA; body on source} 2660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 520 0 0 {name=ROP w=2e-6 l=11.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 490 0 0 {name=l59 lab=load_p}
C {devices/lab_pin.sym} 3000 550 0 0 {name=l60 lab=shift}
T {1.5 kohm transimpedance} 2960 565 0 0 0.2 0.2 {}
T {common gate and booster, n side} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RSN w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l61 lab=in_n}
C {devices/lab_pin.sym} 0 810 0 0 {name=l62 lab=sense_n}
T {2 kohm sense resistor; loop-gain break point} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=QBN1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l63 lab=d_n}
C {devices/lab_pin.sym} 280 780 0 0 {name=l64 lab=sense_n}
C {devices/lab_pin.sym} 320 810 0 1 {name=l65 lab=e1_n}
C {devices/lab_pin.sym} 320 780 0 1 {name=l66 lab=gnd}
T {booster input} 260 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=QBN2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l67 lab=vcc}
C {devices/lab_pin.sym} 580 780 0 0 {name=l68 lab=vref}
C {devices/lab_pin.sym} 620 810 0 1 {name=l69 lab=e2_n}
C {devices/lab_pin.sym} 620 780 0 1 {name=l70 lab=gnd}
T {booster reference side} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=REN1 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l71 lab=e1_n}
C {devices/lab_pin.sym} 900 810 0 0 {name=l72 lab=t_n}
T {degeneration sets loop gain near 3} 860 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=REN2 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l73 lab=e2_n}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l74 lab=t_n}
T {degeneration, reference side} 1160 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MTN l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.8p ad=5.4p ps=49.8u pd=24.9u}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l75 lab=t_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l76 lab=ib}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l77 lab=gnd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l78 lab=gnd}
T {60 uA booster tail} 1460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 780 0 0 {name=RLN w=0.5e-6 l=25.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l80 lab=d_n}
T {booster load, 0.4 V drop} 1760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 780 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l81 lab=vcc}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l82 lab=d_n}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l83 lab=g_n}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l84 lab=gnd}
T {follower drives the gate one Vbe down} 2060 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 780 0 0 {name=MFN l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=5.4p ps=24.9u pd=24.9u}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l85 lab=g_n}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l87 lab=gnd}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l88 lab=gnd}
T {30 uA follower bias} 2360 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 780 0 0 {name=MCN l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=13.5p ps=83.6u pd=62.7u}
C {devices/lab_pin.sym} 2720 810 0 1 {name=l89 lab=load_n}
C {devices/lab_pin.sym} 2680 780 0 0 {name=l90 lab=g_n}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l91 lab=in_n}
C {devices/lab_pin.sym} 2720 780 0 1 {name=l92 lab=in_n}
T {common gate, 100 uA; body on source} 2660 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 780 0 0 {name=RON w=2e-6 l=11.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 750 0 0 {name=l93 lab=load_n}
C {devices/lab_pin.sym} 3000 810 0 0 {name=l94 lab=shift}
T {1.5 kohm transimpedance} 2960 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cwire_in_p m=1 value=10f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l95 lab=in_p}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l96 lab=gnd}
T {estimated wire load} -40 1085 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1040 0 0 {name=Cwire_in_n m=1 value=10f}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l97 lab=in_n}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l98 lab=gnd}
T {estimated wire load} 260 1085 0 0 0.2 0.2 {}
T {output followers and level shift} 0 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QOP[1:64] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l201 lab=col}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l202 lab=load_p}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l203 lab=out_p}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l204 lab=gnd}
T {64 units for 0.3 mV Vbe match} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=QON[1:64] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l205 lab=col}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l206 lab=load_n}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l207 lab=out_n}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l208 lab=gnd}
T {64 units for 0.3 mV Vbe match} 260 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MOP l=2u w=120u ng=4 as=40.5p ad=27p ps=182.7u pd=121.8u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l209 lab=out_p}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l210 lab=ib}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l211 lab=gnd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l212 lab=gnd}
T {300 uA follower sink} 560 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MON l=2u w=120u ng=4 as=40.5p ad=27p ps=182.7u pd=121.8u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l213 lab=out_n}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l214 lab=ib}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l215 lab=gnd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l216 lab=gnd}
T {300 uA follower sink} 860 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CLP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l217 lab=load_p}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l218 lab=gnd}
T {load pole damps the loop's ringing} 1160 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1300 0 0 {name=CLN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l219 lab=load_n}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l220 lab=gnd}
T {load pole damps the loop's ringing} 1460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=RCOL w=4e-6 l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l221 lab=vcc}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l222 lab=col}
T {0.45 V off the follower Vce} 1760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=CCOL model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l223 lab=col}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l224 lab=vcc}
T {holds col against Miller feedback} 2060 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1300 0 0 {name=RSHIFT w=1e-6 l=152e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l225 lab=vcc}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l226 lab=shift_ref}
T {25 uA sets shift below vcc} 2360 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1300 0 0 {name=MSHREP l=1u w=40u ng=2 as=18p ad=9p ps=81.8u pd=40.9u m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2720 1270 0 1 {name=l227 lab=shift_ref}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l228 lab=shift_gate}
C {devices/lab_pin.sym} 2720 1330 0 1 {name=l229 lab=shift_gate}
C {devices/lab_pin.sym} 2720 1300 0 1 {name=l230 lab=shift_ref}
T {replica of MSHIFT, 1/9.6} 2660 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1300 0 0 {name=MSHSINK l=2u w=10u ng=1 as=4.5p ad=4.5p ps=20.9u pd=20.9u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l231 lab=shift_gate}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l232 lab=ib}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l233 lab=gnd}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l234 lab=gnd}
T {25 uA replica bias} 2960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1300 0 0 {name=MSHIFT l=1u w=384u ng=16 as=97.2p ad=86.4p ps=440.1u pd=391.2u m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3320 1270 0 1 {name=l235 lab=shift}
C {devices/lab_pin.sym} 3280 1300 0 0 {name=l236 lab=shift_gate}
C {devices/lab_pin.sym} 3320 1330 0 1 {name=l237 lab=gnd}
C {devices/lab_pin.sym} 3320 1300 0 1 {name=l238 lab=shift}
T {sinks both loads at vcc less RSHIFT drop} 3260 1345 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad input buffer} -1420 -720 0 0 0.5 0.5 {}
C {iopin.sym} -1420 690 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1420 1130 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1420 80 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -1420 420 0 0 {name=p4 lab=lo_n}
C {iopin.sym} 1400 -300 0 0 {name=p5 lab=tank_p}
C {iopin.sym} 1400 -520 0 0 {name=p6 lab=tank_n}
C {opin.sym} 1400 -200 0 0 {name=p7 lab=out_p}
C {opin.sym} 1400 -400 0 0 {name=p8 lab=out_n}
C {ipin.sym} -1420 800 0 0 {name=p9 lab=ib}
C {sg13g2_pr/rppd.sym} -1330 110 0 0 {name=RTP w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1330 450 0 0 {name=RTN w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1150 80 3 0 {name=CIP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1150 420 3 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -980 110 0 0 {name=RBP w=0.5u l=4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -980 450 0 0 {name=RBN w=0.5u l=4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -640 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -470 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -130 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 640 0 0 1 {name=Q2A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 470 0 0 1 {name=Q2B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 130 0 0 1 {name=Q2D model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -110 150 0 1 {name=REP w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 150 0 0 {name=REN w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -640 -200 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -470 -200 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -300 -200 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -130 -200 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 -200 0 1 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 470 -200 0 1 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 1 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 130 -200 0 1 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 900 -270 0 0 {name=COP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -460 0 0 {name=CON model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {capa.sym} 1200 -270 0 0 {name=Cwire_tank_p m=1 value=5f}
C {capa.sym} 1200 -490 0 0 {name=Cwire_tank_n m=1 value=5f}
C {capa.sym} 1200 -170 0 0 {name=Cwire_out_p m=1 value=5f}
C {capa.sym} 1200 -370 0 0 {name=Cwire_out_n m=1 value=5f}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 860 0 0 {name=MREF l=0.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.6p ad=6.3p ps=57.8u pd=28.9u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 280 0 0 {name=MTAIL l=0.5u w=1764u ng=126 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=403.2p ad=396.9p ps=1850u pd=1821u}
C {sg13g2_pr/rppd.sym} -680 720 0 0 {name=RCAS w=1u l=0.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -540 810 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -700 840 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -680 930 0 0 {name=RD w=1u l=1.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1050 0 0 {name=MBIN l=0.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.6p ad=6.3p ps=57.8u pd=28.9u}
C {sg13g2_pr/rppd.sym} -1100 860 0 0 {name=RFILT w=1u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -900 1040 0 0 {name=CFILT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {input termination and coupling} -1420 -60 0 0 0.3 0.3 {}
N -1420 80 -1330 80 {lab=lo_p}
N -1330 80 -1180 80 {lab=lo_p}
N -1330 140 -1330 160 {lab=gnd}
C {lab_pin.sym} -1330 160 0 1 {name=l1 lab=gnd}
N -1120 80 -980 80 {lab=bp}
N -980 140 -980 190 {lab=vbin}
C {lab_pin.sym} -980 190 0 1 {name=l2 lab=vbin}
C {lab_wire.sym} -900 80 0 0 {name=l3 sig_type=std_logic lab=bp}
T {50 ohm to ground
rppd for low tempco} -1315 190 0 0 0.2 0.2 {}
T {0.3 pF, 15 percent
loss into the base} -1195 30 0 1 0.2 0.2 {}
T {2.2 kohm
base bias} -965 210 0 0 0.2 0.2 {}
N -1420 420 -1330 420 {lab=lo_n}
N -1330 420 -1180 420 {lab=lo_n}
N -1330 480 -1330 500 {lab=gnd}
C {lab_pin.sym} -1330 500 0 1 {name=l4 lab=gnd}
N -1120 420 -980 420 {lab=bn}
N -980 480 -980 530 {lab=vbin}
C {lab_pin.sym} -980 530 0 1 {name=l5 lab=vbin}
C {lab_wire.sym} -900 420 0 0 {name=l6 sig_type=std_logic lab=bn}
T {50 ohm to ground
rppd for low tempco} -1315 530 0 0 0.2 0.2 {}
T {0.3 pF, 15 percent
loss into the base} -1195 370 0 1 0.2 0.2 {}
T {2.2 kohm
base bias} -965 550 0 0 0.2 0.2 {}
N -980 80 -680 80 {lab=bp}
N -980 420 760 420 {lab=bn}
N 760 420 760 80 {lab=bn}
N 760 80 680 80 {lab=bn}
N -620 0 -570 0 {lab=gnd}
C {lab_pin.sym} -570 0 0 1 {name=l7 lab=gnd}
N -660 0 -680 0 {lab=bp}
N -680 0 -680 80 {lab=bp}
N -620 -30 -620 -100 {lab=en}
N -620 30 -620 50 {lab=sp}
N -450 0 -400 0 {lab=gnd}
C {lab_pin.sym} -400 0 0 1 {name=l8 lab=gnd}
N -490 0 -510 0 {lab=bp}
N -510 0 -510 80 {lab=bp}
N -450 -30 -450 -100 {lab=en}
N -450 30 -450 50 {lab=sp}
N -280 0 -230 0 {lab=gnd}
C {lab_pin.sym} -230 0 0 1 {name=l9 lab=gnd}
N -320 0 -340 0 {lab=bp}
N -340 0 -340 80 {lab=bp}
N -280 -30 -280 -100 {lab=en}
N -280 30 -280 50 {lab=sp}
N -110 0 -60 0 {lab=gnd}
C {lab_pin.sym} -60 0 0 1 {name=l10 lab=gnd}
N -150 0 -170 0 {lab=bp}
N -170 0 -170 80 {lab=bp}
N -110 -30 -110 -100 {lab=en}
N -110 30 -110 50 {lab=sp}
N -680 80 -510 80 {lab=bp}
N -510 80 -340 80 {lab=bp}
N -340 80 -170 80 {lab=bp}
N -620 -100 -450 -100 {lab=en}
N -450 -100 -280 -100 {lab=en}
N -280 -100 -110 -100 {lab=en}
N -620 50 -450 50 {lab=sp}
N -450 50 -280 50 {lab=sp}
N -280 50 -110 50 {lab=sp}
N 620 0 570 0 {lab=gnd}
C {lab_pin.sym} 570 0 0 0 {name=l11 lab=gnd}
N 660 0 680 0 {lab=bn}
N 680 0 680 80 {lab=bn}
N 620 -30 620 -100 {lab=ep}
N 620 30 620 50 {lab=sn}
N 450 0 400 0 {lab=gnd}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=gnd}
N 490 0 510 0 {lab=bn}
N 510 0 510 80 {lab=bn}
N 450 -30 450 -100 {lab=ep}
N 450 30 450 50 {lab=sn}
N 280 0 230 0 {lab=gnd}
C {lab_pin.sym} 230 0 0 0 {name=l13 lab=gnd}
N 320 0 340 0 {lab=bn}
N 340 0 340 80 {lab=bn}
N 280 -30 280 -100 {lab=ep}
N 280 30 280 50 {lab=sn}
N 110 0 60 0 {lab=gnd}
C {lab_pin.sym} 60 0 0 0 {name=l14 lab=gnd}
N 150 0 170 0 {lab=bn}
N 170 0 170 80 {lab=bn}
N 110 -30 110 -100 {lab=ep}
N 110 30 110 50 {lab=sn}
N 680 80 510 80 {lab=bn}
N 510 80 340 80 {lab=bn}
N 340 80 170 80 {lab=bn}
N 620 -100 450 -100 {lab=ep}
N 450 -100 280 -100 {lab=ep}
N 280 -100 110 -100 {lab=ep}
N 620 50 450 50 {lab=sn}
N 450 50 280 50 {lab=sn}
N 280 50 110 50 {lab=sn}
C {lab_wire.sym} -200 50 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_wire.sym} 200 50 0 1 {name=l16 sig_type=std_logic lab=sn}
T {Nx=2 lowers Vbe for tail headroom
four units, one mismatch draw each} -720 -20 0 1 0.2 0.2 {}
T {Nx=2 lowers Vbe for tail headroom
four units, one mismatch draw each} 720 -20 0 0 0.2 0.2 {}
N -110 50 -110 120 {lab=sp}
N 110 50 110 120 {lab=sn}
N -110 180 -110 220 {lab=tail}
N -110 220 0 220 {lab=tail}
N 110 180 110 220 {lab=tail}
N 110 220 0 220 {lab=tail}
N 0 220 0 250 {lab=tail}
C {lab_wire.sym} -60 220 0 0 {name=l17 sig_type=std_logic lab=tail}
T {50 ohm, keeps the pair near linear
at 0 dBm with low third harmonic} -240 198 0 1 0.2 0.2 {}
N 0 280 0 310 {lab=gnd}
N 0 310 0 340 {lab=gnd}
C {lab_pin.sym} 0 340 0 1 {name=l18 lab=gnd}
N -40 280 -80 280 {lab=ibf}
C {lab_pin.sym} -80 280 0 0 {name=l19 lab=ibf}
T {ratio 63, 6 mA
short and wide for Vdsat margin} 110 250 0 0 0.2 0.2 {}
N -620 -200 -570 -200 {lab=gnd}
C {lab_pin.sym} -570 -200 0 1 {name=l20 lab=gnd}
N -660 -200 -680 -200 {lab=vcas}
N -680 -200 -680 -260 {lab=vcas}
N -620 -230 -620 -300 {lab=tank_n}
N -620 -170 -620 -100 {lab=en}
N -450 -200 -400 -200 {lab=gnd}
C {lab_pin.sym} -400 -200 0 1 {name=l21 lab=gnd}
N -490 -200 -510 -200 {lab=vcas}
N -510 -200 -510 -260 {lab=vcas}
N -450 -230 -450 -300 {lab=tank_n}
N -450 -170 -450 -100 {lab=en}
N -280 -200 -230 -200 {lab=gnd}
C {lab_pin.sym} -230 -200 0 1 {name=l22 lab=gnd}
N -320 -200 -340 -200 {lab=vcas}
N -340 -200 -340 -260 {lab=vcas}
N -280 -230 -280 -300 {lab=tank_n}
N -280 -170 -280 -100 {lab=en}
N -110 -200 -60 -200 {lab=gnd}
C {lab_pin.sym} -60 -200 0 1 {name=l23 lab=gnd}
N -150 -200 -170 -200 {lab=vcas}
N -170 -200 -170 -260 {lab=vcas}
N -110 -230 -110 -300 {lab=tank_n}
N -110 -170 -110 -100 {lab=en}
N -680 -260 -510 -260 {lab=vcas}
N -510 -260 -340 -260 {lab=vcas}
N -340 -260 -170 -260 {lab=vcas}
N -620 -300 -450 -300 {lab=tank_n}
N -450 -300 -280 -300 {lab=tank_n}
N -280 -300 -110 -300 {lab=tank_n}
N -620 -100 -450 -100 {lab=en}
N -450 -100 -280 -100 {lab=en}
N -280 -100 -110 -100 {lab=en}
N 620 -200 570 -200 {lab=gnd}
C {lab_pin.sym} 570 -200 0 0 {name=l24 lab=gnd}
N 660 -200 680 -200 {lab=vcas}
N 680 -200 680 -260 {lab=vcas}
N 620 -230 620 -300 {lab=tank_p}
N 620 -170 620 -100 {lab=ep}
N 450 -200 400 -200 {lab=gnd}
C {lab_pin.sym} 400 -200 0 0 {name=l25 lab=gnd}
N 490 -200 510 -200 {lab=vcas}
N 510 -200 510 -260 {lab=vcas}
N 450 -230 450 -300 {lab=tank_p}
N 450 -170 450 -100 {lab=ep}
N 280 -200 230 -200 {lab=gnd}
C {lab_pin.sym} 230 -200 0 0 {name=l26 lab=gnd}
N 320 -200 340 -200 {lab=vcas}
N 340 -200 340 -260 {lab=vcas}
N 280 -230 280 -300 {lab=tank_p}
N 280 -170 280 -100 {lab=ep}
N 110 -200 60 -200 {lab=gnd}
C {lab_pin.sym} 60 -200 0 0 {name=l27 lab=gnd}
N 150 -200 170 -200 {lab=vcas}
N 170 -200 170 -260 {lab=vcas}
N 110 -230 110 -300 {lab=tank_p}
N 110 -170 110 -100 {lab=ep}
N 680 -260 510 -260 {lab=vcas}
N 510 -260 340 -260 {lab=vcas}
N 340 -260 170 -260 {lab=vcas}
N 620 -300 450 -300 {lab=tank_p}
N 450 -300 280 -300 {lab=tank_p}
N 280 -300 110 -300 {lab=tank_p}
N 620 -100 450 -100 {lab=ep}
N 450 -100 280 -100 {lab=ep}
N 280 -100 110 -100 {lab=ep}
N -680 -260 -720 -260 {lab=vcas}
C {lab_pin.sym} -720 -260 0 0 {name=l28 lab=vcas}
N 680 -260 720 -260 {lab=vcas}
C {lab_pin.sym} 720 -260 0 1 {name=l29 lab=vcas}
C {lab_wire.sym} -200 -100 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_wire.sym} 200 -100 0 1 {name=l31 sig_type=std_logic lab=ep}
T {0.75 mA each
four units, one mismatch draw each} -720 -220 0 1 0.2 0.2 {}
T {0.75 mA each
four units, one mismatch draw each} 720 -170 0 0 0.2 0.2 {}
T {input pair and cascode} -660 -400 0 0 0.3 0.3 {}
N -110 -300 -110 -520 {lab=tank_n}
N -110 -520 900 -520 {lab=tank_n}
N 900 -520 1200 -520 {lab=tank_n}
N 1200 -520 1400 -520 {lab=tank_n}
N 900 -520 900 -490 {lab=tank_n}
N 900 -430 900 -400 {lab=out_n}
N 900 -400 1200 -400 {lab=out_n}
N 1200 -400 1400 -400 {lab=out_n}
N 110 -300 900 -300 {lab=tank_p}
N 900 -300 1200 -300 {lab=tank_p}
N 1200 -300 1400 -300 {lab=tank_p}
N 900 -240 900 -200 {lab=out_p}
N 900 -200 1200 -200 {lab=out_p}
N 1200 -200 1400 -200 {lab=out_p}
C {lab_pin.sym} 1200 -240 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 1200 -460 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 1200 -140 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 1200 -340 0 1 {name=l35 lab=gnd}
T {output coupling} 800 -600 0 0 0.3 0.3 {}
T {0.94 pF, near short
into the PPF input} 1005 -485 0 0 0.2 0.2 {}
T {0.94 pF, near short
into the PPF input} 1005 -285 0 0 0.2 0.2 {}
T {estimated wire load} 1215 -110 0 0 0.2 0.2 {}
T {tail mirror} -1420 600 0 0 0.3 0.3 {}
N -1420 800 -1340 800 {lab=ib}
N -1340 800 -1280 800 {lab=ib}
N -1280 800 -1100 800 {lab=ib}
N -1100 800 -1100 830 {lab=ib}
N -1280 830 -1280 800 {lab=ib}
N -1320 860 -1340 860 {lab=ib}
N -1340 860 -1340 800 {lab=ib}
N -1280 860 -1280 890 {lab=gnd}
N -1280 890 -1280 1130 {lab=gnd}
T {reference diode, 100 uA
same L as the tail} -1265 950 0 0 0.2 0.2 {}
N -1100 890 -1100 980 {lab=ibf}
N -1100 980 -900 980 {lab=ibf}
N -900 980 -740 980 {lab=ibf}
N -740 980 -740 1050 {lab=ibf}
N -740 1050 -720 1050 {lab=ibf}
C {lab_wire.sym} -1050 980 0 0 {name=l36 sig_type=std_logic lab=ibf}
T {10 kohm gate filter, keeps the
tails' 2f off the shared bias line} -1110 730 0 1 0.2 0.2 {}
N -900 980 -900 1010 {lab=ibf}
N -900 1070 -900 1130 {lab=gnd}
T {0.6 pF, filter pole
near 26 MHz} -885 1080 0 0 0.2 0.2 {}
N -1420 1130 -1280 1130 {lab=gnd}
N -1280 1130 -900 1130 {lab=gnd}
N -900 1130 -680 1130 {lab=gnd}
T {cascode and input bias} -900 600 0 0 0.3 0.3 {}
N -1420 690 -680 690 {lab=vcc}
N -540 840 -540 860 {lab=vcc}
C {lab_pin.sym} -540 860 0 1 {name=l37 lab=vcc}
N -680 750 -680 780 {lab=vcas}
N -680 780 -540 780 {lab=vcas}
N -540 780 -440 780 {lab=vcas}
C {lab_pin.sym} -440 780 0 1 {name=l38 lab=vcas}
N -680 810 -680 795 {lab=vcas}
N -680 795 -680 780 {lab=vcas}
N -720 840 -750 840 {lab=vcas}
N -750 840 -750 795 {lab=vcas}
N -750 795 -680 795 {lab=vcas}
N -680 840 -630 840 {lab=gnd}
C {lab_pin.sym} -630 840 0 1 {name=l39 lab=gnd}
N -680 870 -680 900 {lab=vd}
C {lab_wire.sym} -680 885 0 0 {name=l40 sig_type=std_logic lab=vd}
N -680 960 -680 990 {lab=vbin}
N -680 990 -680 1020 {lab=vbin}
N -680 990 -600 990 {lab=vbin}
C {lab_pin.sym} -600 990 0 1 {name=l41 lab=vbin}
N -680 1050 -680 1080 {lab=gnd}
N -680 1080 -680 1130 {lab=gnd}
T {0.31 kohm, cascode base
30 mV below vcc} -710 710 0 1 0.2 0.2 {}
T {0.6 pF, holds
the cascode base} -435 800 0 0 0.2 0.2 {}
T {Vbe replica
of the cascode} -770 830 0 1 0.2 0.2 {}
T {0.5 kohm, input base level
with the degeneration drop} -710 915 0 1 0.2 0.2 {}
T {100 uA bias branch} -665 1095 0 0 0.2 0.2 {}

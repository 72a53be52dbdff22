v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad folded TIA with output followers} -440 -300 0 0 0.6 0.6 {}
T {Detector collectors in at the left, ADC pins out at the right. The n half below mirrors the p half with the same sizes.} -440 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -440 -200 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -440 -180 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -60 100 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -60 1500 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} 1460 260 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} 1460 1340 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -450 700 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 760 0 0 {name=MN0 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.5p ad=9p ps=62.7u pd=41.8u}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 760 0 0 {name=MNP l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9p ad=4.5p ps=41.8u pd=20.9u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=MNR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.5p ad=4.5p ps=20.9u pd=20.9u}
C {sg13g2_pr/rppd.sym} 120 670 0 0 {name=RREF w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 660 0 0 {name=MPD l=3u w=80u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=36p ad=18p ps=161.8u pd=80.9u}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=MSP l=3u w=1120u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=270p ad=252p ps=1214u pd=1133u}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1560 2 1 {name=MSN l=3u w=1120u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=270p ad=252p ps=1214u pd=1133u}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=RSP w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 320 0 0 {name=QBP1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 320 0 0 {name=QBP2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=REP1 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 420 0 0 {name=REP2 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 540 0 0 {name=MTP l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.8p ad=5.4p ps=49.8u pd=24.9u}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RLP w=0.5e-6 l=25.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 820 250 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 380 0 0 {name=MFP l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=5.4p ps=24.9u pd=24.9u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 130 0 0 {name=MCP l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=13.5p ps=83.6u pd=62.7u}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=ROP w=2e-6 l=11.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1440 2 1 {name=RSN w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 1280 2 1 {name=QBN1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 1280 2 1 {name=QBN2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 1180 2 1 {name=REN1 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 1180 2 1 {name=REN2 w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1060 2 1 {name=MTN l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.8p ad=5.4p ps=49.8u pd=24.9u}
C {sg13g2_pr/rppd.sym} 700 1400 2 1 {name=RLN w=0.5e-6 l=25.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 820 1350 2 1 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1220 2 1 {name=MFN l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.4p ad=5.4p ps=24.9u pd=24.9u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1470 2 1 {name=MCN l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=13.5p ps=83.6u pd=62.7u}
C {sg13g2_pr/rppd.sym} 1020 1340 2 1 {name=RON w=2e-6 l=11.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/capa.sym} 200 160 0 0 {name=Cwire_in_p m=1 value=10f}
C {devices/capa.sym} 200 1440 2 1 {name=Cwire_in_n m=1 value=10f}
C {sg13g2_pr/npn13G2.sym} 1220 200 0 0 {name=QOP[1:64] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1220 1400 2 1 {name=QON[1:64] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 330 0 0 {name=MOP l=2u w=120u ng=4 as=40.5p ad=27p ps=182.7u pd=121.8u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1270 2 1 {name=MON l=2u w=120u ng=4 as=40.5p ad=27p ps=182.7u pd=121.8u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1120 260 0 0 {name=CLP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 1340 2 1 {name=CLN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RCOL w=4e-6 l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 700 2 0 {name=CCOL model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 670 0 0 {name=RSHIFT w=1e-6 l=152e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 760 0 0 {name=MSHREP l=1u w=40u ng=2 as=18p ad=9p ps=81.8u pd=40.9u m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 880 0 0 {name=MSHSINK l=2u w=10u ng=1 as=4.5p ad=4.5p ps=20.9u pd=20.9u m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 820 0 0 {name=MSHIFT l=1u w=384u ng=16 as=97.2p ad=86.4p ps=440.1u pd=391.2u m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -60 100 1020 100 {}
N 120 70 120 100 {}
N 200 130 200 100 {}
N 300 130 300 100 {}
N 300 190 300 320 {}
N 300 320 380 320 {}
N 420 350 420 390 {}
N 580 350 580 390 {}
N 420 450 420 480 {}
N 420 480 500 480 {}
N 500 480 580 480 {}
N 580 480 580 450 {}
N 500 480 500 510 {}
N 420 290 420 250 {}
N 420 250 700 250 {}
N 700 250 800 250 {}
N 700 230 700 250 {}
N 840 280 840 300 {}
N 840 300 840 350 {}
N 840 300 940 300 {}
N 940 300 940 130 {}
N 940 130 980 130 {}
N 1020 130 1050 130 {}
N 1050 130 1050 100 {}
N 1050 100 1020 100 {}
N 1020 160 1020 200 {}
N 1020 200 1020 230 {}
N 1020 200 1120 200 {}
N 1120 200 1120 230 {}
N 1120 200 1200 200 {}
N 1240 230 1240 260 {}
N 1240 260 1340 260 {}
N 1340 260 1460 260 {}
N 1340 260 1340 300 {}
N -60 1500 1020 1500 {}
N 120 1530 120 1500 {}
N 200 1470 200 1500 {}
N 300 1470 300 1500 {}
N 300 1410 300 1280 {}
N 300 1280 380 1280 {}
N 420 1250 420 1210 {}
N 580 1250 580 1210 {}
N 420 1150 420 1120 {}
N 420 1120 500 1120 {}
N 500 1120 580 1120 {}
N 580 1120 580 1150 {}
N 500 1120 500 1090 {}
N 420 1310 420 1350 {}
N 420 1350 700 1350 {}
N 700 1350 800 1350 {}
N 700 1370 700 1350 {}
N 840 1320 840 1300 {}
N 840 1300 840 1250 {}
N 840 1300 940 1300 {}
N 940 1300 940 1470 {}
N 940 1470 980 1470 {}
N 1020 1470 1050 1470 {}
N 1050 1470 1050 1500 {}
N 1050 1500 1020 1500 {}
N 1020 1440 1020 1400 {}
N 1020 1400 1020 1370 {}
N 1020 1400 1120 1400 {}
N 1120 1400 1120 1370 {}
N 1120 1400 1200 1400 {}
N 1240 1370 1240 1340 {}
N 1240 1340 1340 1340 {}
N 1340 1340 1460 1340 {}
N 1340 1340 1340 1300 {}
N -450 700 -340 700 {}
N -340 700 -280 700 {}
N -280 700 -280 730 {}
N -320 760 -340 760 {}
N -340 760 -340 700 {}
N 120 700 120 730 {}
N -80 690 -80 710 {}
N -80 710 -80 730 {}
N -120 660 -140 660 {}
N -140 660 -140 710 {}
N -140 710 -80 710 {}
N 700 670 800 670 {}
N 700 730 800 730 {}
N 300 700 300 715 {}
N 300 715 300 730 {}
N 300 760 330 760 {}
N 330 760 330 715 {}
N 330 715 300 715 {}
N 260 760 240 760 {}
N 240 760 240 820 {}
N 240 820 300 820 {}
N 300 790 300 820 {}
N 300 820 300 850 {}
N 300 820 460 820 {}
N 500 820 530 820 {}
N 530 820 530 790 {}
N 530 790 500 790 {}
C {devices/lab_pin.sym} 120 10 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 120 40 0 1 {name=l2 lab=vcc}
C {devices/lab_pin.sym} 80 40 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 200 190 0 0 {name=l4 lab=gnd}
C {devices/lab_pin.sym} 300 190 0 0 {name=l5 lab=sense_p}
C {devices/lab_pin.sym} 420 320 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 540 320 0 0 {name=l7 lab=vref}
C {devices/lab_pin.sym} 580 290 0 1 {name=l8 lab=vcc}
C {devices/lab_pin.sym} 580 320 0 1 {name=l9 lab=gnd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l10 lab=e1_p}
C {devices/lab_pin.sym} 580 390 0 1 {name=l11 lab=e2_p}
C {devices/lab_pin.sym} 500 480 0 1 {name=l12 lab=t_p}
C {devices/lab_pin.sym} 460 540 0 0 {name=l13 lab=ib}
C {devices/lab_pin.sym} 500 570 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 500 540 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 700 170 0 0 {name=l16 lab=vcc}
C {devices/lab_pin.sym} 700 250 0 0 {name=l17 lab=d_p}
C {devices/lab_pin.sym} 840 220 0 1 {name=l18 lab=vcc}
C {devices/lab_pin.sym} 840 250 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 800 380 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 840 410 0 1 {name=l21 lab=gnd}
C {devices/lab_pin.sym} 840 380 0 1 {name=l22 lab=gnd}
C {devices/lab_pin.sym} 940 300 0 1 {name=l23 lab=g_p}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l24 lab=shift}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l26 lab=load_p}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l27 lab=col}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l29 lab=ib}
C {devices/lab_pin.sym} 1340 360 0 1 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l32 lab=vcc}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 200 1410 0 0 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l36 lab=sense_n}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l38 lab=vref}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l40 lab=gnd}
C {devices/lab_pin.sym} 420 1210 0 0 {name=l41 lab=e1_n}
C {devices/lab_pin.sym} 580 1210 0 1 {name=l42 lab=e2_n}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l43 lab=t_n}
C {devices/lab_pin.sym} 460 1060 0 0 {name=l44 lab=ib}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l45 lab=gnd}
C {devices/lab_pin.sym} 500 1060 0 1 {name=l46 lab=gnd}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 700 1350 0 0 {name=l48 lab=d_n}
C {devices/lab_pin.sym} 840 1380 0 1 {name=l49 lab=vcc}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l50 lab=gnd}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l51 lab=ib}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l52 lab=gnd}
C {devices/lab_pin.sym} 840 1220 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l54 lab=g_n}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l55 lab=shift}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l56 lab=gnd}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l57 lab=load_n}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l58 lab=col}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l60 lab=ib}
C {devices/lab_pin.sym} 1340 1240 0 1 {name=l61 lab=gnd}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l62 lab=gnd}
C {devices/lab_pin.sym} -280 790 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} -280 760 0 1 {name=l64 lab=gnd}
C {devices/lab_pin.sym} -120 760 0 0 {name=l65 lab=ib}
C {devices/lab_pin.sym} -80 790 0 1 {name=l66 lab=gnd}
C {devices/lab_pin.sym} -80 760 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 80 760 0 0 {name=l68 lab=ib}
C {devices/lab_pin.sym} 120 790 0 1 {name=l69 lab=gnd}
C {devices/lab_pin.sym} 120 760 0 1 {name=l70 lab=gnd}
C {devices/lab_pin.sym} 120 640 0 0 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 120 715 0 1 {name=l72 lab=vref}
C {devices/lab_pin.sym} -80 630 0 1 {name=l73 lab=vcc}
C {devices/lab_pin.sym} -80 660 0 1 {name=l74 lab=vcc}
C {devices/lab_pin.sym} -80 710 0 1 {name=l75 lab=pg}
C {devices/lab_pin.sym} 700 670 0 0 {name=l76 lab=vcc}
C {devices/lab_pin.sym} 800 730 0 1 {name=l77 lab=col}
C {devices/lab_pin.sym} 300 640 0 0 {name=l78 lab=vcc}
C {devices/lab_pin.sym} 300 715 0 0 {name=l79 lab=shift_ref}
C {devices/lab_pin.sym} 260 880 0 0 {name=l80 lab=ib}
C {devices/lab_pin.sym} 300 910 0 1 {name=l81 lab=gnd}
C {devices/lab_pin.sym} 300 880 0 1 {name=l82 lab=gnd}
C {devices/lab_pin.sym} 300 820 0 0 {name=l83 lab=shift_gate}
C {devices/lab_pin.sym} 500 790 0 0 {name=l84 lab=shift}
C {devices/lab_pin.sym} 500 850 0 1 {name=l85 lab=gnd}
T {700 uA; 3360 um2 for 0.1 % match} 140 -20 0 0 0.2 0.2 {}
T {wire estimate} 140 200 0 0 0.2 0.2 {}
T {2 kohm sense, loop-gain break} 190 240 0 0 0.2 0.2 {}
T {60 uA tail; 3 um emitter resistors set loop gain near 3} 360 600 0 0 0.2 0.2 {}
T {0.4 V drop} 640 130 0 0 0.2 0.2 {}
T {30 uA follower bias} 760 440 0 0 0.2 0.2 {}
T {common gate, 100 uA} 1060 70 0 0 0.2 0.2 {}
T {1.5 kohm transimpedance} 900 320 0 0 0.2 0.2 {}
T {damps the loop's ringing} 1080 320 0 0 0.2 0.2 {}
T {64 units for 0.3 mV of Vbe match} 1260 140 0 0 0.2 0.2 {}
T {300 uA sink} 1290 390 0 0 0.2 0.2 {}
T {reference diode, 100 uA} -380 820 0 0 0.2 0.2 {}
T {50 uA} -160 820 0 0 0.2 0.2 {}
T {25 uA} 60 820 0 0 0.2 0.2 {}
T {0.4 V below vcc} 140 640 0 0 0.2 0.2 {}
T {source diode, 1/14 of a source} -230 600 0 0 0.2 0.2 {}
T {0.45 V off the follower Vce} 640 760 0 0 0.2 0.2 {}
T {MIM holds col against Miller feedback} 640 780 0 0 0.2 0.2 {}
T {25 uA sets shift 0.95 V under vcc} 340 620 0 0 0.2 0.2 {}
T {replica 1/9.6 of MSHIFT cancels its Vgs} 350 940 0 0 0.2 0.2 {}
T {sinks both loads} 520 860 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad input buffer} -200 -600 0 0 0.5 0.5 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=tank_p}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=tank_n}
C {opin.sym} -600 -380 0 0 {name=p7 lab=out_p}
C {opin.sym} -600 -360 0 0 {name=p8 lab=out_n}
C {ipin.sym} -600 -340 0 0 {name=p9 lab=ib}
T {input termination and coupling} -600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm to ground, rppd for low tempco} -40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l_RTP_P lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l_RTP_M lab=gnd}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RTN w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm to ground, rppd for low tempco} 360 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l_RTN_P lab=lo_n}
C {lab_pin.sym} 400 30 0 1 {name=l_RTN_M lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CIP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.3 pF, 15 percent loss into the base} 760 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l_CIP_P lab=lo_p}
C {lab_pin.sym} 800 30 0 1 {name=l_CIP_M lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.3 pF, 15 percent loss into the base} 1160 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l_CIN_P lab=lo_n}
C {lab_pin.sym} 1200 30 0 1 {name=l_CIN_M lab=bn}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RBP w=0.5u l=4u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.2 kohm base bias} 1560 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 1 {name=l_RBP_P lab=bp}
C {lab_pin.sym} 1600 30 0 1 {name=l_RBP_M lab=vbin}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RBN w=0.5u l=4u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.2 kohm base bias} 1960 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 1 {name=l_RBN_P lab=bn}
C {lab_pin.sym} 2000 30 0 1 {name=l_RBN_M lab=vbin}
T {input pair, lo_p side} -600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2 lowers Vbe for tail headroom} -40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l_Q1A_C lab=en}
C {lab_pin.sym} -20 300 0 0 {name=l_Q1A_B lab=bp}
C {lab_pin.sym} 20 330 0 1 {name=l_Q1A_E lab=sp}
C {lab_pin.sym} 20 300 0 1 {name=l_Q1A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 360 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l_Q1B_C lab=en}
C {lab_pin.sym} 380 300 0 0 {name=l_Q1B_B lab=bp}
C {lab_pin.sym} 420 330 0 1 {name=l_Q1B_E lab=sp}
C {lab_pin.sym} 420 300 0 1 {name=l_Q1B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 760 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l_Q1C_C lab=en}
C {lab_pin.sym} 780 300 0 0 {name=l_Q1C_B lab=bp}
C {lab_pin.sym} 820 330 0 1 {name=l_Q1C_E lab=sp}
C {lab_pin.sym} 820 300 0 1 {name=l_Q1C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 1160 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l_Q1D_C lab=en}
C {lab_pin.sym} 1180 300 0 0 {name=l_Q1D_B lab=bp}
C {lab_pin.sym} 1220 330 0 1 {name=l_Q1D_E lab=sp}
C {lab_pin.sym} 1220 300 0 1 {name=l_Q1D_S lab=gnd}
T {input pair, lo_n side} -600 600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2 lowers Vbe for tail headroom} -40 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l_Q2A_C lab=ep}
C {lab_pin.sym} -20 600 0 0 {name=l_Q2A_B lab=bn}
C {lab_pin.sym} 20 630 0 1 {name=l_Q2A_E lab=sn}
C {lab_pin.sym} 20 600 0 1 {name=l_Q2A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 360 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l_Q2B_C lab=ep}
C {lab_pin.sym} 380 600 0 0 {name=l_Q2B_B lab=bn}
C {lab_pin.sym} 420 630 0 1 {name=l_Q2B_E lab=sn}
C {lab_pin.sym} 420 600 0 1 {name=l_Q2B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 760 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l_Q2C_C lab=ep}
C {lab_pin.sym} 780 600 0 0 {name=l_Q2C_B lab=bn}
C {lab_pin.sym} 820 630 0 1 {name=l_Q2C_E lab=sn}
C {lab_pin.sym} 820 600 0 1 {name=l_Q2C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=2}
T {one of four, own mismatch draw} 1160 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l_Q2D_C lab=ep}
C {lab_pin.sym} 1180 600 0 0 {name=l_Q2D_B lab=bn}
C {lab_pin.sym} 1220 630 0 1 {name=l_Q2D_E lab=sn}
C {lab_pin.sym} 1220 600 0 1 {name=l_Q2D_S lab=gnd}
T {emitter degeneration} -600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=REP w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm keeps the pair near linear at 0 dBm, low third harmonic} -40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 1 {name=l_REP_P lab=sp}
C {lab_pin.sym} 0 930 0 1 {name=l_REP_M lab=tail}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=REN w=10u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm keeps the pair near linear at 0 dBm, low third harmonic} 360 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 1 {name=l_REN_P lab=sn}
C {lab_pin.sym} 400 930 0 1 {name=l_REN_M lab=tail}
T {cascode, tank_n side} -600 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA each} -40 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l_Q3A_C lab=tank_n}
C {lab_pin.sym} -20 1200 0 0 {name=l_Q3A_B lab=vcas}
C {lab_pin.sym} 20 1230 0 1 {name=l_Q3A_E lab=en}
C {lab_pin.sym} 20 1200 0 1 {name=l_Q3A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l_Q3B_C lab=tank_n}
C {lab_pin.sym} 380 1200 0 0 {name=l_Q3B_B lab=vcas}
C {lab_pin.sym} 420 1230 0 1 {name=l_Q3B_E lab=en}
C {lab_pin.sym} 420 1200 0 1 {name=l_Q3B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l_Q3C_C lab=tank_n}
C {lab_pin.sym} 780 1200 0 0 {name=l_Q3C_B lab=vcas}
C {lab_pin.sym} 820 1230 0 1 {name=l_Q3C_E lab=en}
C {lab_pin.sym} 820 1200 0 1 {name=l_Q3C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l_Q3D_C lab=tank_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l_Q3D_B lab=vcas}
C {lab_pin.sym} 1220 1230 0 1 {name=l_Q3D_E lab=en}
C {lab_pin.sym} 1220 1200 0 1 {name=l_Q3D_S lab=gnd}
T {cascode, tank_p side} -600 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
T {0.75 mA each} -40 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l_Q4A_C lab=tank_p}
C {lab_pin.sym} -20 1500 0 0 {name=l_Q4A_B lab=vcas}
C {lab_pin.sym} 20 1530 0 1 {name=l_Q4A_E lab=ep}
C {lab_pin.sym} 20 1500 0 1 {name=l_Q4A_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 360 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l_Q4B_C lab=tank_p}
C {lab_pin.sym} 380 1500 0 0 {name=l_Q4B_B lab=vcas}
C {lab_pin.sym} 420 1530 0 1 {name=l_Q4B_E lab=ep}
C {lab_pin.sym} 420 1500 0 1 {name=l_Q4B_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 760 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 1 {name=l_Q4C_C lab=tank_p}
C {lab_pin.sym} 780 1500 0 0 {name=l_Q4C_B lab=vcas}
C {lab_pin.sym} 820 1530 0 1 {name=l_Q4C_E lab=ep}
C {lab_pin.sym} 820 1500 0 1 {name=l_Q4C_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
T {one of four, own mismatch draw} 1160 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l_Q4D_C lab=tank_p}
C {lab_pin.sym} 1180 1500 0 0 {name=l_Q4D_B lab=vcas}
C {lab_pin.sym} 1220 1530 0 1 {name=l_Q4D_E lab=ep}
C {lab_pin.sym} 1220 1500 0 1 {name=l_Q4D_S lab=gnd}
T {output coupling} -600 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=COP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.94 pF, near short into the PPF input} -40 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 1 {name=l_COP_P lab=tank_p}
C {lab_pin.sym} 0 1830 0 1 {name=l_COP_M lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CON model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.94 pF, near short into the PPF input} 360 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1770 0 1 {name=l_CON_P lab=tank_n}
C {lab_pin.sym} 400 1830 0 1 {name=l_CON_M lab=out_n}
C {capa.sym} 800 1800 0 0 {name=Cwire_tank_p m=1 value=5f}
T {estimated wire load} 760 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1770 0 1 {name=l_Cwire_tank_p_P lab=tank_p}
C {lab_pin.sym} 800 1830 0 1 {name=l_Cwire_tank_p_M lab=gnd}
C {capa.sym} 1200 1800 0 0 {name=Cwire_tank_n m=1 value=5f}
T {estimated wire load} 1160 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 1 {name=l_Cwire_tank_n_P lab=tank_n}
C {lab_pin.sym} 1200 1830 0 1 {name=l_Cwire_tank_n_M lab=gnd}
C {capa.sym} 1600 1800 0 0 {name=Cwire_out_p m=1 value=5f}
T {estimated wire load} 1560 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1770 0 1 {name=l_Cwire_out_p_P lab=out_p}
C {lab_pin.sym} 1600 1830 0 1 {name=l_Cwire_out_p_M lab=gnd}
C {capa.sym} 2000 1800 0 0 {name=Cwire_out_n m=1 value=5f}
T {estimated wire load} 1960 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1770 0 1 {name=l_Cwire_out_n_P lab=out_n}
C {lab_pin.sym} 2000 1830 0 1 {name=l_Cwire_out_n_M lab=gnd}
T {tail mirror} -600 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MREF l=0.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.6p ad=6.3p ps=57.8u pd=28.9u}
T {reference diode, 100 uA, L of the tail} -40 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l_MREF_D lab=ib}
C {lab_pin.sym} -20 2100 0 0 {name=l_MREF_G lab=ib}
C {lab_pin.sym} 20 2130 0 1 {name=l_MREF_S lab=gnd}
C {lab_pin.sym} 20 2100 0 1 {name=l_MREF_B lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MTAIL l=0.5u w=1764u ng=126 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=403.2p ad=396.9p ps=1850u pd=1821u}
T {ratio 63, 6 mA, short and wide for Vdsat margin} 360 2170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 1 {name=l_MTAIL_D lab=tail}
C {lab_pin.sym} 380 2100 0 0 {name=l_MTAIL_G lab=ibf}
C {lab_pin.sym} 420 2130 0 1 {name=l_MTAIL_S lab=gnd}
C {lab_pin.sym} 420 2100 0 1 {name=l_MTAIL_B lab=gnd}
T {cascode and input bias} -600 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RCAS w=1u l=0.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.31 kohm, cascode base 30 mV below vcc} -40 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l_RCAS_P lab=vcc}
C {lab_pin.sym} 0 2430 0 1 {name=l_RCAS_M lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, holds the cascode base} 360 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2370 0 1 {name=l_CCAS_P lab=vcas}
C {lab_pin.sym} 400 2430 0 1 {name=l_CCAS_M lab=vcc}
C {sg13g2_pr/npn13G2.sym} 800 2400 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
T {Vbe replica of the cascode} 760 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l_QD_C lab=vcas}
C {lab_pin.sym} 780 2400 0 0 {name=l_QD_B lab=vcas}
C {lab_pin.sym} 820 2430 0 1 {name=l_QD_E lab=vd}
C {lab_pin.sym} 820 2400 0 1 {name=l_QD_S lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RD w=1u l=1.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.5 kohm, input base level with the degeneration drop} 1160 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2370 0 1 {name=l_RD_P lab=vd}
C {lab_pin.sym} 1200 2430 0 1 {name=l_RD_M lab=vbin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MBIN l=0.5u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=12.6p ad=6.3p ps=57.8u pd=28.9u}
T {100 uA bias branch} 1560 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2370 0 1 {name=l_MBIN_D lab=vbin}
C {lab_pin.sym} 1580 2400 0 0 {name=l_MBIN_G lab=ibf}
C {lab_pin.sym} 1620 2430 0 1 {name=l_MBIN_S lab=gnd}
C {lab_pin.sym} 1620 2400 0 1 {name=l_MBIN_B lab=gnd}
T {gate filter} -600 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RFILT w=1u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 kohm gate filter, keeps the tails' 2f off the shared bias line} -40 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 1 {name=l_RFILT_P lab=ib}
C {lab_pin.sym} 0 2730 0 1 {name=l_RFILT_M lab=ibf}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=CFILT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, filter pole near 26 MHz} 360 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2670 0 1 {name=l_CFILT_P lab=ibf}
C {lab_pin.sym} 400 2730 0 1 {name=l_CFILT_M lab=gnd}

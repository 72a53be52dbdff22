v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caequad PPF and trim banks} 0 -500 0 0 0.5 0.5 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=in_n}
C {opin.sym} -400 -280 0 0 {name=p5 lab=i_p}
C {opin.sym} -400 -260 0 0 {name=p6 lab=i_n}
C {opin.sym} -400 -240 0 0 {name=p7 lab=q_p}
C {opin.sym} -400 -220 0 0 {name=p8 lab=q_n}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=vcm}
C {ipin.sym} -400 -180 0 0 {name=p10 lab=code4}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=code3}
C {ipin.sym} -400 -140 0 0 {name=p12 lab=code2}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=code1}
C {ipin.sym} -400 -100 0 0 {name=p14 lab=code0}
T {first stage, fed RC-CR} 0 -260 0 0 0.3 0.3 {}
T {Each output takes R from its own phase and C from the phase before it, so q_p lags i_p by 90 degrees.} 0 -220 0 0 0.15 0.15 {}
T {rsil 90 ohm, cap_cmim 84 fF, pole near 21 GHz} 0 -190 0 0 0.15 0.15 {}
N 100 -120 1900 -120 {lab=in_p}
N 100 -80 1900 -80 {lab=in_n}
N 100 -40 1900 -40 {lab=vcm}
C {lab_pin.sym} 100 -120 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 100 -80 0 0 {name=l2 lab=in_n}
C {lab_pin.sym} 100 -40 0 0 {name=l3 lab=vcm}
N 200 -120 200 70 {lab=in_p}
N 360 -40 360 70 {lab=vcm}
N 600 -40 600 70 {lab=vcm}
N 760 -120 760 70 {lab=in_p}
N 1000 -80 1000 70 {lab=in_n}
N 1160 -40 1160 70 {lab=vcm}
N 1400 -40 1400 70 {lab=vcm}
N 1560 -80 1560 70 {lab=in_n}
C {sg13g2_pr/rsil.sym} 200 100 0 0 {name=Rfirst_0 w=1.000e-6 l=11.803e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 100 0 0 {name=Cfirst_0 model=cap_cmim w=7.44e-6 l=7.44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 600 100 0 0 {name=Rfirst_1 w=1.000e-6 l=11.803e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 100 0 0 {name=Cfirst_1 model=cap_cmim w=7.44e-6 l=7.44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 100 0 0 {name=Rfirst_2 w=1.000e-6 l=11.803e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 100 0 0 {name=Cfirst_2 model=cap_cmim w=7.44e-6 l=7.44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1400 100 0 0 {name=Rfirst_3 w=1.000e-6 l=11.803e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 100 0 0 {name=Cfirst_3 model=cap_cmim w=7.44e-6 l=7.44e-6 m=1 spiceprefix=X}
N 200 130 200 170 {lab=first_0}
N 360 130 360 170 {lab=first_0}
N 200 170 360 170 {lab=first_0}
N 600 130 600 170 {lab=first_90}
N 760 130 760 170 {lab=first_90}
N 600 170 760 170 {lab=first_90}
N 1000 130 1000 170 {lab=first_180}
N 1160 130 1160 170 {lab=first_180}
N 1000 170 1160 170 {lab=first_180}
N 1400 130 1400 170 {lab=first_270}
N 1560 130 1560 170 {lab=first_270}
N 1400 170 1560 170 {lab=first_270}
N 280 170 280 240 {lab=first_0}
N 680 170 680 280 {lab=first_90}
N 1080 170 1080 320 {lab=first_180}
N 1480 170 1480 360 {lab=first_270}
T {second stage, staggered} 1800 220 0 0 0.3 0.3 {}
T {rsil 80 ohm, cap_cmim 42 fF, pole near 47 GHz} 1800 260 0 0 0.15 0.15 {}
N 100 240 1700 240 {lab=first_0}
N 100 280 1700 280 {lab=first_90}
N 100 320 1700 320 {lab=first_180}
N 100 360 1700 360 {lab=first_270}
C {lab_pin.sym} 100 240 0 0 {name=l4 lab=first_0}
C {lab_pin.sym} 100 280 0 0 {name=l5 lab=first_90}
C {lab_pin.sym} 100 320 0 0 {name=l6 lab=first_180}
C {lab_pin.sym} 100 360 0 0 {name=l7 lab=first_270}
N 200 240 200 470 {lab=first_0}
N 360 360 360 470 {lab=first_270}
N 600 280 600 470 {lab=first_90}
N 760 240 760 470 {lab=first_0}
N 1000 320 1000 470 {lab=first_180}
N 1160 280 1160 470 {lab=first_90}
N 1400 360 1400 470 {lab=first_270}
N 1560 320 1560 470 {lab=first_180}
C {sg13g2_pr/rsil.sym} 200 500 0 0 {name=Rsecond_0 w=1.000e-6 l=10.346e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 500 0 0 {name=Csecond_0 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 600 500 0 0 {name=Rsecond_1 w=1.000e-6 l=10.346e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 500 0 0 {name=Csecond_1 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 500 0 0 {name=Rsecond_2 w=1.000e-6 l=10.346e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 500 0 0 {name=Csecond_2 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1400 500 0 0 {name=Rsecond_3 w=1.000e-6 l=10.346e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 500 0 0 {name=Csecond_3 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
N 200 530 200 570 {lab=i_p}
N 360 530 360 570 {lab=i_p}
N 200 570 360 570 {lab=i_p}
N 600 530 600 570 {lab=q_n}
N 760 530 760 570 {lab=q_n}
N 600 570 760 570 {lab=q_n}
N 1000 530 1000 570 {lab=i_n}
N 1160 530 1160 570 {lab=i_n}
N 1000 570 1160 570 {lab=i_n}
N 1400 530 1400 570 {lab=q_p}
N 1560 530 1560 570 {lab=q_p}
N 1400 570 1560 570 {lab=q_p}
C {lab_wire.sym} 280 570 0 0 {name=l8 sig_type=std_logic lab=i_p}
C {lab_wire.sym} 680 570 0 0 {name=l9 sig_type=std_logic lab=q_n}
C {lab_wire.sym} 1080 570 0 0 {name=l10 sig_type=std_logic lab=i_n}
C {lab_wire.sym} 1480 570 0 0 {name=l11 sig_type=std_logic lab=q_p}
T {output bias} 1800 620 0 0 0.3 0.3 {}
T {rppd 2.4 kohm, above 2 kohm at bcs} 1800 660 0 0 0.15 0.15 {}
N 200 570 200 640 {lab=i_p}
N 600 570 600 640 {lab=q_n}
N 1000 570 1000 640 {lab=i_n}
N 1400 570 1400 640 {lab=q_p}
C {sg13g2_pr/rppd.sym} 200 670 0 0 {name=Rbias_i_p w=0.500e-6 l=4.450e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 670 0 0 {name=Rbias_q_n w=0.500e-6 l=4.450e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 670 0 0 {name=Rbias_i_n w=0.500e-6 l=4.450e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 670 0 0 {name=Rbias_q_p w=0.500e-6 l=4.450e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 700 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 600 700 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1000 700 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} 1400 700 0 0 {name=l18 lab=vcm}
N 1900 -40 1900 70 {lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=Cdecouple model=cap_cmim w=45.00e-6 l=45.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 130 0 0 {name=l20 lab=gnd}
T {3 pF, AC ground of the filter} 1920 90 0 0 0.15 0.15 {}
T {trim banks: Q banks follow the code, I banks sit at code 15, the middle of the range} 0 800 0 0 0.3 0.3 {}
T {Bit k is 2^k units, each its own instance, because copies made with m share one mismatch draw.} 0 840 0 0 0.15 0.15 {}
T {Turning a unit on adds susceptance and removes conductance, which turns the Q phase at nearly constant amplitude.} 0 860 0 0 0.15 0.15 {}
N 200 900 1500 900 {lab=i_p}
N 300 900 300 950 {lab=i_p}
N 600 900 600 950 {lab=i_p}
N 900 900 900 950 {lab=i_p}
N 1200 900 1200 950 {lab=i_p}
N 1500 900 1500 950 {lab=i_p}
C {lab_pin.sym} 200 900 0 0 {name=l21 lab=i_p}
C {xschem/caequad_ppf_unit.sym} 300 1000 0 0 {name=xunit_ip0}
C {xschem/caequad_ppf_unit.sym} 600 1000 0 0 {name=xunit_ip1[1:0]}
C {xschem/caequad_ppf_unit.sym} 900 1000 0 0 {name=xunit_ip2[3:0]}
C {xschem/caequad_ppf_unit.sym} 1200 1000 0 0 {name=xunit_ip3[7:0]}
C {xschem/caequad_ppf_unit.sym} 1500 1000 0 0 {name=xunit_ip4[15:0]}
C {lab_pin.sym} 240 1000 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 540 1000 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 840 1000 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 1140 1000 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1440 1000 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 300 1050 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 600 1050 0 0 {name=l28 lab=gnd}
C {lab_pin.sym} 900 1050 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 1200 1050 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 1500 1050 0 0 {name=l31 lab=gnd}
N 200 1200 1500 1200 {lab=i_n}
N 300 1200 300 1250 {lab=i_n}
N 600 1200 600 1250 {lab=i_n}
N 900 1200 900 1250 {lab=i_n}
N 1200 1200 1200 1250 {lab=i_n}
N 1500 1200 1500 1250 {lab=i_n}
C {lab_pin.sym} 200 1200 0 0 {name=l32 lab=i_n}
C {xschem/caequad_ppf_unit.sym} 300 1300 0 0 {name=xunit_in0}
C {xschem/caequad_ppf_unit.sym} 600 1300 0 0 {name=xunit_in1[1:0]}
C {xschem/caequad_ppf_unit.sym} 900 1300 0 0 {name=xunit_in2[3:0]}
C {xschem/caequad_ppf_unit.sym} 1200 1300 0 0 {name=xunit_in3[7:0]}
C {xschem/caequad_ppf_unit.sym} 1500 1300 0 0 {name=xunit_in4[15:0]}
C {lab_pin.sym} 240 1300 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 540 1300 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 840 1300 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1140 1300 0 0 {name=l36 lab=vcc}
C {lab_pin.sym} 1440 1300 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 300 1350 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 600 1350 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 900 1350 0 0 {name=l40 lab=gnd}
C {lab_pin.sym} 1200 1350 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 1500 1350 0 0 {name=l42 lab=gnd}
N 200 1500 1500 1500 {lab=q_p}
N 300 1500 300 1550 {lab=q_p}
N 600 1500 600 1550 {lab=q_p}
N 900 1500 900 1550 {lab=q_p}
N 1200 1500 1200 1550 {lab=q_p}
N 1500 1500 1500 1550 {lab=q_p}
C {lab_pin.sym} 200 1500 0 0 {name=l43 lab=q_p}
C {xschem/caequad_ppf_unit.sym} 300 1600 0 0 {name=xunit_qp0}
C {xschem/caequad_ppf_unit.sym} 600 1600 0 0 {name=xunit_qp1[1:0]}
C {xschem/caequad_ppf_unit.sym} 900 1600 0 0 {name=xunit_qp2[3:0]}
C {xschem/caequad_ppf_unit.sym} 1200 1600 0 0 {name=xunit_qp3[7:0]}
C {xschem/caequad_ppf_unit.sym} 1500 1600 0 0 {name=xunit_qp4[15:0]}
C {lab_pin.sym} 240 1600 0 0 {name=l44 lab=code0}
C {lab_pin.sym} 540 1600 0 0 {name=l45 lab=code1}
C {lab_pin.sym} 840 1600 0 0 {name=l46 lab=code2}
C {lab_pin.sym} 1140 1600 0 0 {name=l47 lab=code3}
C {lab_pin.sym} 1440 1600 0 0 {name=l48 lab=code4}
C {lab_pin.sym} 300 1650 0 0 {name=l49 lab=gnd}
C {lab_pin.sym} 600 1650 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 900 1650 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 1200 1650 0 0 {name=l52 lab=gnd}
C {lab_pin.sym} 1500 1650 0 0 {name=l53 lab=gnd}
N 200 1800 1500 1800 {lab=q_n}
N 300 1800 300 1850 {lab=q_n}
N 600 1800 600 1850 {lab=q_n}
N 900 1800 900 1850 {lab=q_n}
N 1200 1800 1200 1850 {lab=q_n}
N 1500 1800 1500 1850 {lab=q_n}
C {lab_pin.sym} 200 1800 0 0 {name=l54 lab=q_n}
C {xschem/caequad_ppf_unit.sym} 300 1900 0 0 {name=xunit_qn0}
C {xschem/caequad_ppf_unit.sym} 600 1900 0 0 {name=xunit_qn1[1:0]}
C {xschem/caequad_ppf_unit.sym} 900 1900 0 0 {name=xunit_qn2[3:0]}
C {xschem/caequad_ppf_unit.sym} 1200 1900 0 0 {name=xunit_qn3[7:0]}
C {xschem/caequad_ppf_unit.sym} 1500 1900 0 0 {name=xunit_qn4[15:0]}
C {lab_pin.sym} 240 1900 0 0 {name=l55 lab=code0}
C {lab_pin.sym} 540 1900 0 0 {name=l56 lab=code1}
C {lab_pin.sym} 840 1900 0 0 {name=l57 lab=code2}
C {lab_pin.sym} 1140 1900 0 0 {name=l58 lab=code3}
C {lab_pin.sym} 1440 1900 0 0 {name=l59 lab=code4}
C {lab_pin.sym} 300 1950 0 0 {name=l60 lab=gnd}
C {lab_pin.sym} 600 1950 0 0 {name=l61 lab=gnd}
C {lab_pin.sym} 900 1950 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 1200 1950 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 1500 1950 0 0 {name=l64 lab=gnd}

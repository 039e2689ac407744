v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -40 {lab=na}
C {lab_pin.sym} 20 -40 3 0 {name=p1 sig_type=std_logic lab=na}
N -20 0 -40 0 {lab=na}
C {lab_pin.sym} -40 0 0 0 {name=p2 sig_type=std_logic lab=na}
N 20 30 20 40 {lab=vss}
C {lab_pin.sym} 20 40 1 0 {name=p3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=320u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -30 220 -40 {lab=pb}
C {lab_pin.sym} 220 -40 3 0 {name=p5 sig_type=std_logic lab=pb}
N 180 0 160 0 {lab=na}
C {lab_pin.sym} 160 0 0 0 {name=p6 sig_type=std_logic lab=na}
N 220 30 220 40 {lab=rs}
C {lab_pin.sym} 220 40 1 0 {name=p7 sig_type=std_logic lab=rs}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 2 0 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RS w=1u l=17.315u model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -30 400 -40 {lab=rs}
C {lab_pin.sym} 400 -40 3 0 {name=p9 sig_type=std_logic lab=rs}
N 400 30 400 40 {lab=vss}
C {lab_pin.sym} 400 40 1 0 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -40 {lab=vdd}
C {lab_pin.sym} 620 -40 3 0 {name=p11 sig_type=std_logic lab=vdd}
N 580 0 560 0 {lab=pb}
C {lab_pin.sym} 560 0 0 0 {name=p12 sig_type=std_logic lab=pb}
N 620 30 620 40 {lab=na}
C {lab_pin.sym} 620 40 1 0 {name=p13 sig_type=std_logic lab=na}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 2 0 {name=p14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -30 820 -40 {lab=vdd}
C {lab_pin.sym} 820 -40 3 0 {name=p15 sig_type=std_logic lab=vdd}
N 780 0 760 0 {lab=pb}
C {lab_pin.sym} 760 0 0 0 {name=p16 sig_type=std_logic lab=pb}
N 820 30 820 40 {lab=pb}
C {lab_pin.sym} 820 40 1 0 {name=p17 sig_type=std_logic lab=pb}
N 820 0 840 0 {lab=vdd}
C {lab_pin.sym} 840 0 2 0 {name=p18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MSU l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -30 1020 -40 {lab=vdd}
C {lab_pin.sym} 1020 -40 3 0 {name=p19 sig_type=std_logic lab=vdd}
N 980 0 960 0 {lab=su}
C {lab_pin.sym} 960 0 0 0 {name=p20 sig_type=std_logic lab=su}
N 1020 30 1020 40 {lab=na}
C {lab_pin.sym} 1020 40 1 0 {name=p21 sig_type=std_logic lab=na}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 2 0 {name=p22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -30 1220 -40 {lab=vdd}
C {lab_pin.sym} 1220 -40 3 0 {name=p23 sig_type=std_logic lab=vdd}
N 1180 0 1160 0 {lab=pd}
C {lab_pin.sym} 1160 0 0 0 {name=p24 sig_type=std_logic lab=pd}
N 1220 30 1220 40 {lab=su}
C {lab_pin.sym} 1220 40 1 0 {name=p25 sig_type=std_logic lab=su}
N 1220 0 1240 0 {lab=vdd}
C {lab_pin.sym} 1240 0 2 0 {name=p26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MSS l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 -30 1420 -40 {lab=su}
C {lab_pin.sym} 1420 -40 3 0 {name=p27 sig_type=std_logic lab=su}
N 1380 0 1360 0 {lab=na}
C {lab_pin.sym} 1360 0 0 0 {name=p28 sig_type=std_logic lab=na}
N 1420 30 1420 40 {lab=vss}
C {lab_pin.sym} 1420 40 1 0 {name=p29 sig_type=std_logic lab=vss}
N 1420 0 1440 0 {lab=vss}
C {lab_pin.sym} 1440 0 2 0 {name=p30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MSH l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -30 1620 -40 {lab=na}
C {lab_pin.sym} 1620 -40 3 0 {name=p31 sig_type=std_logic lab=na}
N 1580 0 1560 0 {lab=su}
C {lab_pin.sym} 1560 0 0 0 {name=p32 sig_type=std_logic lab=su}
N 1620 30 1620 40 {lab=vss}
C {lab_pin.sym} 1620 40 1 0 {name=p33 sig_type=std_logic lab=vss}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 2 0 {name=p34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MSD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 -30 1820 -40 {lab=su}
C {lab_pin.sym} 1820 -40 3 0 {name=p35 sig_type=std_logic lab=su}
N 1780 0 1760 0 {lab=pd}
C {lab_pin.sym} 1760 0 0 0 {name=p36 sig_type=std_logic lab=pd}
N 1820 30 1820 40 {lab=vss}
C {lab_pin.sym} 1820 40 1 0 {name=p37 sig_type=std_logic lab=vss}
N 1820 0 1840 0 {lab=vss}
C {lab_pin.sym} 1840 0 2 0 {name=p38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPN l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 170 20 160 {lab=vdd}
C {lab_pin.sym} 20 160 3 0 {name=p39 sig_type=std_logic lab=vdd}
N -20 200 -40 200 {lab=pb}
C {lab_pin.sym} -40 200 0 0 {name=p40 sig_type=std_logic lab=pb}
N 20 230 20 240 {lab=vbn}
C {lab_pin.sym} 20 240 1 0 {name=p41 sig_type=std_logic lab=vbn}
N 20 200 40 200 {lab=vdd}
C {lab_pin.sym} 40 200 2 0 {name=p42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MBN l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 170 220 160 {lab=vbn}
C {lab_pin.sym} 220 160 3 0 {name=p43 sig_type=std_logic lab=vbn}
N 180 200 160 200 {lab=vbn}
C {lab_pin.sym} 160 200 0 0 {name=p44 sig_type=std_logic lab=vbn}
N 220 230 220 240 {lab=vss}
C {lab_pin.sym} 220 240 1 0 {name=p45 sig_type=std_logic lab=vss}
N 220 200 240 200 {lab=vss}
C {lab_pin.sym} 240 200 2 0 {name=p46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNP l=2u w=85u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 170 420 160 {lab=vcp}
C {lab_pin.sym} 420 160 3 0 {name=p47 sig_type=std_logic lab=vcp}
N 380 200 360 200 {lab=na}
C {lab_pin.sym} 360 200 0 0 {name=p48 sig_type=std_logic lab=na}
N 420 230 420 240 {lab=vss}
C {lab_pin.sym} 420 240 1 0 {name=p49 sig_type=std_logic lab=vss}
N 420 200 440 200 {lab=vss}
C {lab_pin.sym} 440 200 2 0 {name=p50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RC w=1u l=97.505u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 170 600 160 {lab=vbp}
C {lab_pin.sym} 600 160 3 0 {name=p51 sig_type=std_logic lab=vbp}
N 600 230 600 240 {lab=vcp}
C {lab_pin.sym} 600 240 1 0 {name=p52 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MBP l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 170 820 160 {lab=vdd}
C {lab_pin.sym} 820 160 3 0 {name=p53 sig_type=std_logic lab=vdd}
N 780 200 760 200 {lab=vbp}
C {lab_pin.sym} 760 200 0 0 {name=p54 sig_type=std_logic lab=vbp}
N 820 230 820 240 {lab=vbp}
C {lab_pin.sym} 820 240 1 0 {name=p55 sig_type=std_logic lab=vbp}
N 820 200 840 200 {lab=vdd}
C {lab_pin.sym} 840 200 2 0 {name=p56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNK l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 170 1020 160 {lab=pk}
C {lab_pin.sym} 1020 160 3 0 {name=p57 sig_type=std_logic lab=pk}
N 980 200 960 200 {lab=na}
C {lab_pin.sym} 960 200 0 0 {name=p58 sig_type=std_logic lab=na}
N 1020 230 1020 240 {lab=vss}
C {lab_pin.sym} 1020 240 1 0 {name=p59 sig_type=std_logic lab=vss}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 2 0 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPK l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 170 1220 160 {lab=sk}
C {lab_pin.sym} 1220 160 3 0 {name=p61 sig_type=std_logic lab=sk}
N 1180 200 1160 200 {lab=pk}
C {lab_pin.sym} 1160 200 0 0 {name=p62 sig_type=std_logic lab=pk}
N 1220 230 1220 240 {lab=pk}
C {lab_pin.sym} 1220 240 1 0 {name=p63 sig_type=std_logic lab=pk}
N 1220 200 1240 200 {lab=vdd}
C {lab_pin.sym} 1240 200 2 0 {name=p64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPS l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 170 1420 160 {lab=ss}
C {lab_pin.sym} 1420 160 3 0 {name=p65 sig_type=std_logic lab=ss}
N 1380 200 1360 200 {lab=pk}
C {lab_pin.sym} 1360 200 0 0 {name=p66 sig_type=std_logic lab=pk}
N 1420 230 1420 240 {lab=vstack}
C {lab_pin.sym} 1420 240 1 0 {name=p67 sig_type=std_logic lab=vstack}
N 1420 200 1440 200 {lab=vdd}
C {lab_pin.sym} 1440 200 2 0 {name=p68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RT w=2u l=417.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1600 170 1600 160 {lab=vstack}
C {lab_pin.sym} 1600 160 3 0 {name=p69 sig_type=std_logic lab=vstack}
N 1600 230 1600 240 {lab=mid}
C {lab_pin.sym} 1600 240 1 0 {name=p70 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MB l=1u w=320u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 170 1820 160 {lab=mid}
C {lab_pin.sym} 1820 160 3 0 {name=p71 sig_type=std_logic lab=mid}
N 1780 200 1760 200 {lab=mid}
C {lab_pin.sym} 1760 200 0 0 {name=p72 sig_type=std_logic lab=mid}
N 1820 230 1820 240 {lab=sr}
C {lab_pin.sym} 1820 240 1 0 {name=p73 sig_type=std_logic lab=sr}
N 1820 200 1840 200 {lab=vss}
C {lab_pin.sym} 1840 200 2 0 {name=p74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MR l=0.45u w=8.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 370 20 360 {lab=sr}
C {lab_pin.sym} 20 360 3 0 {name=p75 sig_type=std_logic lab=sr}
N -20 400 -40 400 {lab=vdd}
C {lab_pin.sym} -40 400 0 0 {name=p76 sig_type=std_logic lab=vdd}
N 20 430 20 440 {lab=vss}
C {lab_pin.sym} 20 440 1 0 {name=p77 sig_type=std_logic lab=vss}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 2 0 {name=p78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MPB l=2u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 370 220 360 {lab=sb}
C {lab_pin.sym} 220 360 3 0 {name=p79 sig_type=std_logic lab=sb}
N 180 400 160 400 {lab=pk}
C {lab_pin.sym} 160 400 0 0 {name=p80 sig_type=std_logic lab=pk}
N 220 430 220 440 {lab=bd}
C {lab_pin.sym} 220 440 1 0 {name=p81 sig_type=std_logic lab=bd}
N 220 400 240 400 {lab=vdd}
C {lab_pin.sym} 240 400 2 0 {name=p82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MBS l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 370 420 360 {lab=bd}
C {lab_pin.sym} 420 360 3 0 {name=p83 sig_type=std_logic lab=bd}
N 380 400 360 400 {lab=boost}
C {lab_pin.sym} 360 400 0 0 {name=p84 sig_type=std_logic lab=boost}
N 420 430 420 440 {lab=vbx}
C {lab_pin.sym} 420 440 1 0 {name=p85 sig_type=std_logic lab=vbx}
N 420 400 440 400 {lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=p86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RTX w=2u l=417.6u model=rppd body=vss spiceprefix=X b=0 m=8}
N 600 370 600 360 {lab=vbx}
C {lab_pin.sym} 600 360 3 0 {name=p87 sig_type=std_logic lab=vbx}
N 600 430 600 440 {lab=midx}
C {lab_pin.sym} 600 440 1 0 {name=p88 sig_type=std_logic lab=midx}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MBX l=1u w=2560u ng=512 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 370 820 360 {lab=midx}
C {lab_pin.sym} 820 360 3 0 {name=p89 sig_type=std_logic lab=midx}
N 780 400 760 400 {lab=midx}
C {lab_pin.sym} 760 400 0 0 {name=p90 sig_type=std_logic lab=midx}
N 820 430 820 440 {lab=sx}
C {lab_pin.sym} 820 440 1 0 {name=p91 sig_type=std_logic lab=sx}
N 820 400 840 400 {lab=vss}
C {lab_pin.sym} 840 400 2 0 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MU l=0.45u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 370 1020 360 {lab=sx}
C {lab_pin.sym} 1020 360 3 0 {name=p93 sig_type=std_logic lab=sx}
N 980 400 960 400 {lab=boost}
C {lab_pin.sym} 960 400 0 0 {name=p94 sig_type=std_logic lab=boost}
N 1020 430 1020 440 {lab=vss}
C {lab_pin.sym} 1020 440 1 0 {name=p95 sig_type=std_logic lab=vss}
N 1020 400 1040 400 {lab=vss}
C {lab_pin.sym} 1040 400 2 0 {name=p96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MXD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 370 1220 360 {lab=vbx}
C {lab_pin.sym} 1220 360 3 0 {name=p97 sig_type=std_logic lab=vbx}
N 1180 400 1160 400 {lab=d1b}
C {lab_pin.sym} 1160 400 0 0 {name=p98 sig_type=std_logic lab=d1b}
N 1220 430 1220 440 {lab=vss}
C {lab_pin.sym} 1220 440 1 0 {name=p99 sig_type=std_logic lab=vss}
N 1220 400 1240 400 {lab=vss}
C {lab_pin.sym} 1240 400 2 0 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=MXD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 2170 1220 2160 {lab=vbx}
C {lab_pin.sym} 1220 2160 3 0 {name=p950 sig_type=std_logic lab=vbx}
N 1180 2200 1160 2200 {lab=d2s}
C {lab_pin.sym} 1160 2200 0 0 {name=p951 sig_type=std_logic lab=d2s}
N 1220 2230 1220 2240 {lab=vss}
C {lab_pin.sym} 1220 2240 1 0 {name=p952 sig_type=std_logic lab=vss}
N 1220 2200 1240 2200 {lab=vss}
C {lab_pin.sym} 1240 2200 2 0 {name=p953 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RF w=0.5u l=1946.02u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 370 1400 360 {lab=vstack}
C {lab_pin.sym} 1400 360 3 0 {name=p101 sig_type=std_logic lab=vstack}
N 1400 430 1400 440 {lab=vfilt}
C {lab_pin.sym} 1400 440 1 0 {name=p102 sig_type=std_logic lab=vfilt}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MBY l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 370 1620 360 {lab=vbx}
C {lab_pin.sym} 1620 360 3 0 {name=p103 sig_type=std_logic lab=vbx}
N 1580 400 1560 400 {lab=bypass}
C {lab_pin.sym} 1560 400 0 0 {name=p104 sig_type=std_logic lab=bypass}
N 1620 430 1620 440 {lab=vref}
C {lab_pin.sym} 1620 440 1 0 {name=p105 sig_type=std_logic lab=vref}
N 1620 400 1640 400 {lab=vss}
C {lab_pin.sym} 1640 400 2 0 {name=p106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 370 1820 360 {lab=vfilt}
C {lab_pin.sym} 1820 360 3 0 {name=p107 sig_type=std_logic lab=vfilt}
N 1780 400 1760 400 {lab=hold}
C {lab_pin.sym} 1760 400 0 0 {name=p108 sig_type=std_logic lab=hold}
N 1820 430 1820 440 {lab=vref}
C {lab_pin.sym} 1820 440 1 0 {name=p109 sig_type=std_logic lab=vref}
N 1820 400 1840 400 {lab=vss}
C {lab_pin.sym} 1840 400 2 0 {name=p110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CF model=cap_cmim w=29.8u l=29.8u m=4 spiceprefix=X}
N 0 570 0 560 {lab=vref}
C {lab_pin.sym} 0 560 3 0 {name=p111 sig_type=std_logic lab=vref}
N 0 630 0 640 {lab=vss}
C {lab_pin.sym} 0 640 1 0 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPR l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 570 220 560 {lab=vdd}
C {lab_pin.sym} 220 560 3 0 {name=p113 sig_type=std_logic lab=vdd}
N 180 600 160 600 {lab=pb}
C {lab_pin.sym} 160 600 0 0 {name=p114 sig_type=std_logic lab=pb}
N 220 630 220 640 {lab=rr}
C {lab_pin.sym} 220 640 1 0 {name=p115 sig_type=std_logic lab=rr}
N 220 600 240 600 {lab=vdd}
C {lab_pin.sym} 240 600 2 0 {name=p116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RR w=0.5u l=412.755u model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 570 400 560 {lab=rr}
C {lab_pin.sym} 400 560 3 0 {name=p117 sig_type=std_logic lab=rr}
N 400 630 400 640 {lab=vss}
C {lab_pin.sym} 400 640 1 0 {name=p118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MRN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 570 620 560 {lab=rdb}
C {lab_pin.sym} 620 560 3 0 {name=p119 sig_type=std_logic lab=rdb}
N 580 600 560 600 {lab=rr}
C {lab_pin.sym} 560 600 0 0 {name=p120 sig_type=std_logic lab=rr}
N 620 630 620 640 {lab=vss}
C {lab_pin.sym} 620 640 1 0 {name=p121 sig_type=std_logic lab=vss}
N 620 600 640 600 {lab=vss}
C {lab_pin.sym} 640 600 2 0 {name=p122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MRP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 570 820 560 {lab=vdd}
C {lab_pin.sym} 820 560 3 0 {name=p123 sig_type=std_logic lab=vdd}
N 780 600 760 600 {lab=rr}
C {lab_pin.sym} 760 600 0 0 {name=p124 sig_type=std_logic lab=rr}
N 820 630 820 640 {lab=rdb}
C {lab_pin.sym} 820 640 1 0 {name=p125 sig_type=std_logic lab=rdb}
N 820 600 840 600 {lab=vdd}
C {lab_pin.sym} 840 600 2 0 {name=p126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MRN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 570 1020 560 {lab=ready}
C {lab_pin.sym} 1020 560 3 0 {name=p127 sig_type=std_logic lab=ready}
N 980 600 960 600 {lab=rdb}
C {lab_pin.sym} 960 600 0 0 {name=p128 sig_type=std_logic lab=rdb}
N 1020 630 1020 640 {lab=vss}
C {lab_pin.sym} 1020 640 1 0 {name=p129 sig_type=std_logic lab=vss}
N 1020 600 1040 600 {lab=vss}
C {lab_pin.sym} 1040 600 2 0 {name=p130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MRP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 570 1220 560 {lab=vdd}
C {lab_pin.sym} 1220 560 3 0 {name=p131 sig_type=std_logic lab=vdd}
N 1180 600 1160 600 {lab=rdb}
C {lab_pin.sym} 1160 600 0 0 {name=p132 sig_type=std_logic lab=rdb}
N 1220 630 1220 640 {lab=ready}
C {lab_pin.sym} 1220 640 1 0 {name=p133 sig_type=std_logic lab=ready}
N 1220 600 1240 600 {lab=vdd}
C {lab_pin.sym} 1240 600 2 0 {name=p134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R1 w=0.5u l=447.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 570 1400 560 {lab=ready}
C {lab_pin.sym} 1400 560 3 0 {name=p135 sig_type=std_logic lab=ready}
N 1400 630 1400 640 {lab=n1}
C {lab_pin.sym} 1400 640 1 0 {name=p136 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C1 model=cap_cmim w=25u l=25u m=2 spiceprefix=X}
N 1600 570 1600 560 {lab=n1}
C {lab_pin.sym} 1600 560 3 0 {name=p137 sig_type=std_logic lab=n1}
N 1600 630 1600 640 {lab=vss}
C {lab_pin.sym} 1600 640 1 0 {name=p138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 570 1820 560 {lab=n1}
C {lab_pin.sym} 1820 560 3 0 {name=p139 sig_type=std_logic lab=n1}
N 1780 600 1760 600 {lab=pd}
C {lab_pin.sym} 1760 600 0 0 {name=p140 sig_type=std_logic lab=pd}
N 1820 630 1820 640 {lab=vss}
C {lab_pin.sym} 1820 640 1 0 {name=p141 sig_type=std_logic lab=vss}
N 1820 600 1840 600 {lab=vss}
C {lab_pin.sym} 1840 600 2 0 {name=p142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MI1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 770 20 760 {lab=d1b}
C {lab_pin.sym} 20 760 3 0 {name=p143 sig_type=std_logic lab=d1b}
N -20 800 -40 800 {lab=n1}
C {lab_pin.sym} -40 800 0 0 {name=p144 sig_type=std_logic lab=n1}
N 20 830 20 840 {lab=vss}
C {lab_pin.sym} 20 840 1 0 {name=p145 sig_type=std_logic lab=vss}
N 20 800 40 800 {lab=vss}
C {lab_pin.sym} 40 800 2 0 {name=p146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MI1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 770 220 760 {lab=vdd}
C {lab_pin.sym} 220 760 3 0 {name=p147 sig_type=std_logic lab=vdd}
N 180 800 160 800 {lab=n1}
C {lab_pin.sym} 160 800 0 0 {name=p148 sig_type=std_logic lab=n1}
N 220 830 220 840 {lab=d1b}
C {lab_pin.sym} 220 840 1 0 {name=p149 sig_type=std_logic lab=d1b}
N 220 800 240 800 {lab=vdd}
C {lab_pin.sym} 240 800 2 0 {name=p150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 770 420 760 {lab=d1}
C {lab_pin.sym} 420 760 3 0 {name=p151 sig_type=std_logic lab=d1}
N 380 800 360 800 {lab=d1b}
C {lab_pin.sym} 360 800 0 0 {name=p152 sig_type=std_logic lab=d1b}
N 420 830 420 840 {lab=vss}
C {lab_pin.sym} 420 840 1 0 {name=p153 sig_type=std_logic lab=vss}
N 420 800 440 800 {lab=vss}
C {lab_pin.sym} 440 800 2 0 {name=p154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MI2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 770 620 760 {lab=vdd}
C {lab_pin.sym} 620 760 3 0 {name=p155 sig_type=std_logic lab=vdd}
N 580 800 560 800 {lab=d1b}
C {lab_pin.sym} 560 800 0 0 {name=p156 sig_type=std_logic lab=d1b}
N 620 830 620 840 {lab=d1}
C {lab_pin.sym} 620 840 1 0 {name=p157 sig_type=std_logic lab=d1}
N 620 800 640 800 {lab=vdd}
C {lab_pin.sym} 640 800 2 0 {name=p158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R2 w=0.5u l=447.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 770 800 760 {lab=d1s}
C {lab_pin.sym} 800 760 3 0 {name=p159 sig_type=std_logic lab=d1s}
N 800 830 800 840 {lab=n2}
C {lab_pin.sym} 800 840 1 0 {name=p160 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C2 model=cap_cmim w=25u l=25u m=2 spiceprefix=X}
N 1000 770 1000 760 {lab=n2}
C {lab_pin.sym} 1000 760 3 0 {name=p161 sig_type=std_logic lab=n2}
N 1000 830 1000 840 {lab=vss}
C {lab_pin.sym} 1000 840 1 0 {name=p162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 770 1220 760 {lab=n2}
C {lab_pin.sym} 1220 760 3 0 {name=p163 sig_type=std_logic lab=n2}
N 1180 800 1160 800 {lab=pd}
C {lab_pin.sym} 1160 800 0 0 {name=p164 sig_type=std_logic lab=pd}
N 1220 830 1220 840 {lab=vss}
C {lab_pin.sym} 1220 840 1 0 {name=p165 sig_type=std_logic lab=vss}
N 1220 800 1240 800 {lab=vss}
C {lab_pin.sym} 1240 800 2 0 {name=p166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MI3N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 770 1420 760 {lab=d2b}
C {lab_pin.sym} 1420 760 3 0 {name=p167 sig_type=std_logic lab=d2b}
N 1380 800 1360 800 {lab=n2}
C {lab_pin.sym} 1360 800 0 0 {name=p168 sig_type=std_logic lab=n2}
N 1420 830 1420 840 {lab=vss}
C {lab_pin.sym} 1420 840 1 0 {name=p169 sig_type=std_logic lab=vss}
N 1420 800 1440 800 {lab=vss}
C {lab_pin.sym} 1440 800 2 0 {name=p170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MI3P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 770 1620 760 {lab=vdd}
C {lab_pin.sym} 1620 760 3 0 {name=p171 sig_type=std_logic lab=vdd}
N 1580 800 1560 800 {lab=n2}
C {lab_pin.sym} 1560 800 0 0 {name=p172 sig_type=std_logic lab=n2}
N 1620 830 1620 840 {lab=d2b}
C {lab_pin.sym} 1620 840 1 0 {name=p173 sig_type=std_logic lab=d2b}
N 1620 800 1640 800 {lab=vdd}
C {lab_pin.sym} 1640 800 2 0 {name=p174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MI4N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 770 1820 760 {lab=d2}
C {lab_pin.sym} 1820 760 3 0 {name=p175 sig_type=std_logic lab=d2}
N 1780 800 1760 800 {lab=d2b}
C {lab_pin.sym} 1760 800 0 0 {name=p176 sig_type=std_logic lab=d2b}
N 1820 830 1820 840 {lab=vss}
C {lab_pin.sym} 1820 840 1 0 {name=p177 sig_type=std_logic lab=vss}
N 1820 800 1840 800 {lab=vss}
C {lab_pin.sym} 1840 800 2 0 {name=p178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MI4P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 970 20 960 {lab=vdd}
C {lab_pin.sym} 20 960 3 0 {name=p179 sig_type=std_logic lab=vdd}
N -20 1000 -40 1000 {lab=d2b}
C {lab_pin.sym} -40 1000 0 0 {name=p180 sig_type=std_logic lab=d2b}
N 20 1030 20 1040 {lab=d2}
C {lab_pin.sym} 20 1040 1 0 {name=p181 sig_type=std_logic lab=d2}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 2 0 {name=p182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=R3 w=0.5u l=372.635u model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 970 200 960 {lab=d1}
C {lab_pin.sym} 200 960 3 0 {name=p183 sig_type=std_logic lab=d1}
N 200 1030 200 1040 {lab=n3}
C {lab_pin.sym} 200 1040 1 0 {name=p184 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C3 model=cap_cmim w=25u l=25u m=2 spiceprefix=X}
N 400 970 400 960 {lab=n3}
C {lab_pin.sym} 400 960 3 0 {name=p185 sig_type=std_logic lab=n3}
N 400 1030 400 1040 {lab=vss}
C {lab_pin.sym} 400 1040 1 0 {name=p186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 970 620 960 {lab=n3}
C {lab_pin.sym} 620 960 3 0 {name=p187 sig_type=std_logic lab=n3}
N 580 1000 560 1000 {lab=pd}
C {lab_pin.sym} 560 1000 0 0 {name=p188 sig_type=std_logic lab=pd}
N 620 1030 620 1040 {lab=vss}
C {lab_pin.sym} 620 1040 1 0 {name=p189 sig_type=std_logic lab=vss}
N 620 1000 640 1000 {lab=vss}
C {lab_pin.sym} 640 1000 2 0 {name=p190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MI5N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 970 820 960 {lab=d1sb}
C {lab_pin.sym} 820 960 3 0 {name=p191 sig_type=std_logic lab=d1sb}
N 780 1000 760 1000 {lab=n3}
C {lab_pin.sym} 760 1000 0 0 {name=p192 sig_type=std_logic lab=n3}
N 820 1030 820 1040 {lab=vss}
C {lab_pin.sym} 820 1040 1 0 {name=p193 sig_type=std_logic lab=vss}
N 820 1000 840 1000 {lab=vss}
C {lab_pin.sym} 840 1000 2 0 {name=p194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MI5P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 970 1020 960 {lab=vdd}
C {lab_pin.sym} 1020 960 3 0 {name=p195 sig_type=std_logic lab=vdd}
N 980 1000 960 1000 {lab=n3}
C {lab_pin.sym} 960 1000 0 0 {name=p196 sig_type=std_logic lab=n3}
N 1020 1030 1020 1040 {lab=d1sb}
C {lab_pin.sym} 1020 1040 1 0 {name=p197 sig_type=std_logic lab=d1sb}
N 1020 1000 1040 1000 {lab=vdd}
C {lab_pin.sym} 1040 1000 2 0 {name=p198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R4 w=0.5u l=288.975u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 970 1200 960 {lab=d2}
C {lab_pin.sym} 1200 960 3 0 {name=p199 sig_type=std_logic lab=d2}
N 1200 1030 1200 1040 {lab=n4}
C {lab_pin.sym} 1200 1040 1 0 {name=p200 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=C4 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N 1400 970 1400 960 {lab=n4}
C {lab_pin.sym} 1400 960 3 0 {name=p201 sig_type=std_logic lab=n4}
N 1400 1030 1400 1040 {lab=vss}
C {lab_pin.sym} 1400 1040 1 0 {name=p202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 970 1620 960 {lab=n4}
C {lab_pin.sym} 1620 960 3 0 {name=p203 sig_type=std_logic lab=n4}
N 1580 1000 1560 1000 {lab=pd}
C {lab_pin.sym} 1560 1000 0 0 {name=p204 sig_type=std_logic lab=pd}
N 1620 1030 1620 1040 {lab=vss}
C {lab_pin.sym} 1620 1040 1 0 {name=p205 sig_type=std_logic lab=vss}
N 1620 1000 1640 1000 {lab=vss}
C {lab_pin.sym} 1640 1000 2 0 {name=p206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MI6N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 970 1820 960 {lab=d2sb}
C {lab_pin.sym} 1820 960 3 0 {name=p207 sig_type=std_logic lab=d2sb}
N 1780 1000 1760 1000 {lab=n4}
C {lab_pin.sym} 1760 1000 0 0 {name=p208 sig_type=std_logic lab=n4}
N 1820 1030 1820 1040 {lab=vss}
C {lab_pin.sym} 1820 1040 1 0 {name=p209 sig_type=std_logic lab=vss}
N 1820 1000 1840 1000 {lab=vss}
C {lab_pin.sym} 1840 1000 2 0 {name=p210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MI6P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1170 20 1160 {lab=vdd}
C {lab_pin.sym} 20 1160 3 0 {name=p211 sig_type=std_logic lab=vdd}
N -20 1200 -40 1200 {lab=n4}
C {lab_pin.sym} -40 1200 0 0 {name=p212 sig_type=std_logic lab=n4}
N 20 1230 20 1240 {lab=d2sb}
C {lab_pin.sym} 20 1240 1 0 {name=p213 sig_type=std_logic lab=d2sb}
N 20 1200 40 1200 {lab=vdd}
C {lab_pin.sym} 40 1200 2 0 {name=p214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MI7N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1170 220 1160 {lab=d2s}
C {lab_pin.sym} 220 1160 3 0 {name=p215 sig_type=std_logic lab=d2s}
N 180 1200 160 1200 {lab=d2sb}
C {lab_pin.sym} 160 1200 0 0 {name=p216 sig_type=std_logic lab=d2sb}
N 220 1230 220 1240 {lab=vss}
C {lab_pin.sym} 220 1240 1 0 {name=p217 sig_type=std_logic lab=vss}
N 220 1200 240 1200 {lab=vss}
C {lab_pin.sym} 240 1200 2 0 {name=p218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MI7P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 1170 420 1160 {lab=vdd}
C {lab_pin.sym} 420 1160 3 0 {name=p219 sig_type=std_logic lab=vdd}
N 380 1200 360 1200 {lab=d2sb}
C {lab_pin.sym} 360 1200 0 0 {name=p220 sig_type=std_logic lab=d2sb}
N 420 1230 420 1240 {lab=d2s}
C {lab_pin.sym} 420 1240 1 0 {name=p221 sig_type=std_logic lab=d2s}
N 420 1200 440 1200 {lab=vdd}
C {lab_pin.sym} 440 1200 2 0 {name=p222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MG1N1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1170 620 1160 {lab=boost}
C {lab_pin.sym} 620 1160 3 0 {name=p223 sig_type=std_logic lab=boost}
N 580 1200 560 1200 {lab=d1b}
C {lab_pin.sym} 560 1200 0 0 {name=p224 sig_type=std_logic lab=d1b}
N 620 1230 620 1240 {lab=vss}
C {lab_pin.sym} 620 1240 1 0 {name=p225 sig_type=std_logic lab=vss}
N 620 1200 640 1200 {lab=vss}
C {lab_pin.sym} 640 1200 2 0 {name=p226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MG1N2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1170 820 1160 {lab=boost}
C {lab_pin.sym} 820 1160 3 0 {name=p227 sig_type=std_logic lab=boost}
N 780 1200 760 1200 {lab=d2s}
C {lab_pin.sym} 760 1200 0 0 {name=p228 sig_type=std_logic lab=d2s}
N 820 1230 820 1240 {lab=vss}
C {lab_pin.sym} 820 1240 1 0 {name=p229 sig_type=std_logic lab=vss}
N 820 1200 840 1200 {lab=vss}
C {lab_pin.sym} 840 1200 2 0 {name=p230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MG1P1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 1170 1220 1160 {lab=vdd}
C {lab_pin.sym} 1220 1160 3 0 {name=p235 sig_type=std_logic lab=vdd}
N 1180 1200 1160 1200 {lab=d1b}
C {lab_pin.sym} 1160 1200 0 0 {name=p236 sig_type=std_logic lab=d1b}
N 1220 1230 1220 1240 {lab=g1a}
C {lab_pin.sym} 1220 1240 1 0 {name=p237 sig_type=std_logic lab=g1a}
N 1220 1200 1240 1200 {lab=vdd}
C {lab_pin.sym} 1240 1200 2 0 {name=p238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MG1P2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 1170 1420 1160 {lab=g1a}
C {lab_pin.sym} 1420 1160 3 0 {name=p239 sig_type=std_logic lab=g1a}
N 1380 1200 1360 1200 {lab=d2s}
C {lab_pin.sym} 1360 1200 0 0 {name=p240 sig_type=std_logic lab=d2s}
N 1420 1230 1420 1240 {lab=g1b}
C {lab_pin.sym} 1420 1240 1 0 {name=p241 sig_type=std_logic lab=g1b}
N 1420 1200 1440 1200 {lab=vdd}
C {lab_pin.sym} 1440 1200 2 0 {name=p242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MG2N1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1370 220 1360 {lab=bypass}
C {lab_pin.sym} 220 1360 3 0 {name=p255 sig_type=std_logic lab=bypass}
N 180 1400 160 1400 {lab=d1sb}
C {lab_pin.sym} 160 1400 0 0 {name=p256 sig_type=std_logic lab=d1sb}
N 220 1430 220 1440 {lab=vss}
C {lab_pin.sym} 220 1440 1 0 {name=p257 sig_type=std_logic lab=vss}
N 220 1400 240 1400 {lab=vss}
C {lab_pin.sym} 240 1400 2 0 {name=p258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MG2N2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1370 420 1360 {lab=bypass}
C {lab_pin.sym} 420 1360 3 0 {name=p259 sig_type=std_logic lab=bypass}
N 380 1400 360 1400 {lab=d2}
C {lab_pin.sym} 360 1400 0 0 {name=p260 sig_type=std_logic lab=d2}
N 420 1430 420 1440 {lab=vss}
C {lab_pin.sym} 420 1440 1 0 {name=p261 sig_type=std_logic lab=vss}
N 420 1400 440 1400 {lab=vss}
C {lab_pin.sym} 440 1400 2 0 {name=p262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MG2P1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 1370 820 1360 {lab=vdd}
C {lab_pin.sym} 820 1360 3 0 {name=p267 sig_type=std_logic lab=vdd}
N 780 1400 760 1400 {lab=d1sb}
C {lab_pin.sym} 760 1400 0 0 {name=p268 sig_type=std_logic lab=d1sb}
N 820 1430 820 1440 {lab=g2a}
C {lab_pin.sym} 820 1440 1 0 {name=p269 sig_type=std_logic lab=g2a}
N 820 1400 840 1400 {lab=vdd}
C {lab_pin.sym} 840 1400 2 0 {name=p270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=MG2P2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 1370 1020 1360 {lab=g2a}
C {lab_pin.sym} 1020 1360 3 0 {name=p271 sig_type=std_logic lab=g2a}
N 980 1400 960 1400 {lab=d2}
C {lab_pin.sym} 960 1400 0 0 {name=p272 sig_type=std_logic lab=d2}
N 1020 1430 1020 1440 {lab=g2b}
C {lab_pin.sym} 1020 1440 1 0 {name=p273 sig_type=std_logic lab=g2b}
N 1020 1400 1040 1400 {lab=vdd}
C {lab_pin.sym} 1040 1400 2 0 {name=p274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MPDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1570 220 1560 {lab=pdb}
C {lab_pin.sym} 220 1560 3 0 {name=p295 sig_type=std_logic lab=pdb}
N 180 1600 160 1600 {lab=pd}
C {lab_pin.sym} 160 1600 0 0 {name=p296 sig_type=std_logic lab=pd}
N 220 1630 220 1640 {lab=vss}
C {lab_pin.sym} 220 1640 1 0 {name=p297 sig_type=std_logic lab=vss}
N 220 1600 240 1600 {lab=vss}
C {lab_pin.sym} 240 1600 2 0 {name=p298 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MPDP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 1570 420 1560 {lab=vdd}
C {lab_pin.sym} 420 1560 3 0 {name=p299 sig_type=std_logic lab=vdd}
N 380 1600 360 1600 {lab=pd}
C {lab_pin.sym} 360 1600 0 0 {name=p300 sig_type=std_logic lab=pd}
N 420 1630 420 1640 {lab=pdb}
C {lab_pin.sym} 420 1640 1 0 {name=p301 sig_type=std_logic lab=pdb}
N 420 1600 440 1600 {lab=vdd}
C {lab_pin.sym} 440 1600 2 0 {name=p302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1570 620 1560 {lab=na}
C {lab_pin.sym} 620 1560 3 0 {name=p303 sig_type=std_logic lab=na}
N 580 1600 560 1600 {lab=pd}
C {lab_pin.sym} 560 1600 0 0 {name=p304 sig_type=std_logic lab=pd}
N 620 1630 620 1640 {lab=vss}
C {lab_pin.sym} 620 1640 1 0 {name=p305 sig_type=std_logic lab=vss}
N 620 1600 640 1600 {lab=vss}
C {lab_pin.sym} 640 1600 2 0 {name=p306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1570 820 1560 {lab=vbn}
C {lab_pin.sym} 820 1560 3 0 {name=p307 sig_type=std_logic lab=vbn}
N 780 1600 760 1600 {lab=pd}
C {lab_pin.sym} 760 1600 0 0 {name=p308 sig_type=std_logic lab=pd}
N 820 1630 820 1640 {lab=vss}
C {lab_pin.sym} 820 1640 1 0 {name=p309 sig_type=std_logic lab=vss}
N 820 1600 840 1600 {lab=vss}
C {lab_pin.sym} 840 1600 2 0 {name=p310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=MDB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 1570 1020 1560 {lab=vdd}
C {lab_pin.sym} 1020 1560 3 0 {name=p311 sig_type=std_logic lab=vdd}
N 980 1600 960 1600 {lab=pdb}
C {lab_pin.sym} 960 1600 0 0 {name=p312 sig_type=std_logic lab=pdb}
N 1020 1630 1020 1640 {lab=pb}
C {lab_pin.sym} 1020 1640 1 0 {name=p313 sig_type=std_logic lab=pb}
N 1020 1600 1040 1600 {lab=vdd}
C {lab_pin.sym} 1040 1600 2 0 {name=p314 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MDK l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 1570 1220 1560 {lab=vdd}
C {lab_pin.sym} 1220 1560 3 0 {name=p315 sig_type=std_logic lab=vdd}
N 1180 1600 1160 1600 {lab=pdb}
C {lab_pin.sym} 1160 1600 0 0 {name=p316 sig_type=std_logic lab=pdb}
N 1220 1630 1220 1640 {lab=pk}
C {lab_pin.sym} 1220 1640 1 0 {name=p317 sig_type=std_logic lab=pk}
N 1220 1600 1240 1600 {lab=vdd}
C {lab_pin.sym} 1240 1600 2 0 {name=p318 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 1570 1420 1560 {lab=vdd}
C {lab_pin.sym} 1420 1560 3 0 {name=p319 sig_type=std_logic lab=vdd}
N 1380 1600 1360 1600 {lab=pdb}
C {lab_pin.sym} 1360 1600 0 0 {name=p320 sig_type=std_logic lab=pdb}
N 1420 1630 1420 1640 {lab=vbp}
C {lab_pin.sym} 1420 1640 1 0 {name=p321 sig_type=std_logic lab=vbp}
N 1420 1600 1440 1600 {lab=vdd}
C {lab_pin.sym} 1440 1600 2 0 {name=p322 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 0 0 0 {name=ppd lab=pd}
C {opin.sym} -400 40 0 0 {name=pvbn lab=vbn}
C {opin.sym} -400 80 0 0 {name=pvbp lab=vbp}
C {opin.sym} -400 120 0 0 {name=pvcp lab=vcp}
C {opin.sym} -400 160 0 0 {name=pvref lab=vref}
C {iopin.sym} -400 200 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=pvss lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1840 0 0 {name=MI9N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1810 820 1800 {lab=d1s}
C {lab_pin.sym} 820 1800 3 0 {name=p901 sig_type=std_logic lab=d1s}
N 780 1840 760 1840 {lab=d1sb}
C {lab_pin.sym} 760 1840 0 0 {name=p902 sig_type=std_logic lab=d1sb}
N 820 1870 820 1880 {lab=vss}
C {lab_pin.sym} 820 1880 1 0 {name=p903 sig_type=std_logic lab=vss}
N 820 1840 840 1840 {lab=vss}
C {lab_pin.sym} 840 1840 2 0 {name=p904 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1840 0 0 {name=MI9P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 1810 1020 1800 {lab=vdd}
C {lab_pin.sym} 1020 1800 3 0 {name=p905 sig_type=std_logic lab=vdd}
N 980 1840 960 1840 {lab=d1sb}
C {lab_pin.sym} 960 1840 0 0 {name=p906 sig_type=std_logic lab=d1sb}
N 1020 1870 1020 1880 {lab=d1s}
C {lab_pin.sym} 1020 1880 1 0 {name=p907 sig_type=std_logic lab=d1s}
N 1020 1840 1040 1840 {lab=vdd}
C {lab_pin.sym} 1040 1840 2 0 {name=p908 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MG1N3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2370 20 2360 {lab=boost}
C {lab_pin.sym} 20 2360 3 0 {name=p1000 sig_type=std_logic lab=boost}
N -20 2400 -40 2400 {lab=pd}
C {lab_pin.sym} -40 2400 0 0 {name=p1001 sig_type=std_logic lab=pd}
N 20 2430 20 2440 {lab=vss}
C {lab_pin.sym} 20 2440 1 0 {name=p1002 sig_type=std_logic lab=vss}
N 20 2400 40 2400 {lab=vss}
C {lab_pin.sym} 40 2400 2 0 {name=p1003 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=MG1P3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 2370 220 2360 {lab=g1b}
C {lab_pin.sym} 220 2360 3 0 {name=p1004 sig_type=std_logic lab=g1b}
N 180 2400 160 2400 {lab=pd}
C {lab_pin.sym} 160 2400 0 0 {name=p1005 sig_type=std_logic lab=pd}
N 220 2430 220 2440 {lab=boost}
C {lab_pin.sym} 220 2440 1 0 {name=p1006 sig_type=std_logic lab=boost}
N 220 2400 240 2400 {lab=vdd}
C {lab_pin.sym} 240 2400 2 0 {name=p1007 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MG2N3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 2370 420 2360 {lab=bypass}
C {lab_pin.sym} 420 2360 3 0 {name=p1008 sig_type=std_logic lab=bypass}
N 380 2400 360 2400 {lab=pd}
C {lab_pin.sym} 360 2400 0 0 {name=p1009 sig_type=std_logic lab=pd}
N 420 2430 420 2440 {lab=vss}
C {lab_pin.sym} 420 2440 1 0 {name=p1010 sig_type=std_logic lab=vss}
N 420 2400 440 2400 {lab=vss}
C {lab_pin.sym} 440 2400 2 0 {name=p1011 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=MG2P3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 2370 620 2360 {lab=g2b}
C {lab_pin.sym} 620 2360 3 0 {name=p1012 sig_type=std_logic lab=g2b}
N 580 2400 560 2400 {lab=pd}
C {lab_pin.sym} 560 2400 0 0 {name=p1013 sig_type=std_logic lab=pd}
N 620 2430 620 2440 {lab=bypass}
C {lab_pin.sym} 620 2440 1 0 {name=p1014 sig_type=std_logic lab=bypass}
N 620 2400 640 2400 {lab=vdd}
C {lab_pin.sym} 640 2400 2 0 {name=p1015 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MG3N1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 2370 820 2360 {lab=hold}
C {lab_pin.sym} 820 2360 3 0 {name=p1016 sig_type=std_logic lab=hold}
N 780 2400 760 2400 {lab=d1sb}
C {lab_pin.sym} 760 2400 0 0 {name=p1017 sig_type=std_logic lab=d1sb}
N 820 2430 820 2440 {lab=vss}
C {lab_pin.sym} 820 2440 1 0 {name=p1018 sig_type=std_logic lab=vss}
N 820 2400 840 2400 {lab=vss}
C {lab_pin.sym} 840 2400 2 0 {name=p1019 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=MG3N2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 2370 1020 2360 {lab=hold}
C {lab_pin.sym} 1020 2360 3 0 {name=p1020 sig_type=std_logic lab=hold}
N 980 2400 960 2400 {lab=pd}
C {lab_pin.sym} 960 2400 0 0 {name=p1021 sig_type=std_logic lab=pd}
N 1020 2430 1020 2440 {lab=vss}
C {lab_pin.sym} 1020 2440 1 0 {name=p1022 sig_type=std_logic lab=vss}
N 1020 2400 1040 2400 {lab=vss}
C {lab_pin.sym} 1040 2400 2 0 {name=p1023 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MG3P1 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 2370 1220 2360 {lab=vdd}
C {lab_pin.sym} 1220 2360 3 0 {name=p1024 sig_type=std_logic lab=vdd}
N 1180 2400 1160 2400 {lab=d1sb}
C {lab_pin.sym} 1160 2400 0 0 {name=p1025 sig_type=std_logic lab=d1sb}
N 1220 2430 1220 2440 {lab=g3a}
C {lab_pin.sym} 1220 2440 1 0 {name=p1026 sig_type=std_logic lab=g3a}
N 1220 2400 1240 2400 {lab=vdd}
C {lab_pin.sym} 1240 2400 2 0 {name=p1027 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2400 0 0 {name=MG3P2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 2370 1420 2360 {lab=g3a}
C {lab_pin.sym} 1420 2360 3 0 {name=p1028 sig_type=std_logic lab=g3a}
N 1380 2400 1360 2400 {lab=pd}
C {lab_pin.sym} 1360 2400 0 0 {name=p1029 sig_type=std_logic lab=pd}
N 1420 2430 1420 2440 {lab=hold}
C {lab_pin.sym} 1420 2440 1 0 {name=p1030 sig_type=std_logic lab=hold}
N 1420 2400 1440 2400 {lab=vdd}
C {lab_pin.sym} 1440 2400 2 0 {name=p1031 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RK w=2u l=567.175u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2770 0 2760 {lab=vdd}
C {lab_pin.sym} 0 2760 3 0 {name=p1032 sig_type=std_logic lab=vdd}
N 0 2830 0 2840 {lab=sk}
C {lab_pin.sym} 0 2840 1 0 {name=p1033 sig_type=std_logic lab=sk}
C {sg13g2_pr/rppd.sym} 200 2800 0 0 {name=RSF w=2u l=567.175u model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 2770 200 2760 {lab=vdd}
C {lab_pin.sym} 200 2760 3 0 {name=p1034 sig_type=std_logic lab=vdd}
N 200 2830 200 2840 {lab=ss}
C {lab_pin.sym} 200 2840 1 0 {name=p1035 sig_type=std_logic lab=ss}
C {sg13g2_pr/rppd.sym} 400 2800 0 0 {name=RB w=2u l=567.175u model=rppd body=vss spiceprefix=X b=0 m=8}
N 400 2770 400 2760 {lab=vdd}
C {lab_pin.sym} 400 2760 3 0 {name=p1036 sig_type=std_logic lab=vdd}
N 400 2830 400 2840 {lab=sb}
C {lab_pin.sym} 400 2840 1 0 {name=p1037 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2800 0 0 {name=MBIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 2770 620 2760 {lab=boostb}
C {lab_pin.sym} 620 2760 3 0 {name=p1038 sig_type=std_logic lab=boostb}
N 580 2800 560 2800 {lab=boost}
C {lab_pin.sym} 560 2800 0 0 {name=p1039 sig_type=std_logic lab=boost}
N 620 2830 620 2840 {lab=vss}
C {lab_pin.sym} 620 2840 1 0 {name=p1040 sig_type=std_logic lab=vss}
N 620 2800 640 2800 {lab=vss}
C {lab_pin.sym} 640 2800 2 0 {name=p1041 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2800 0 0 {name=MBIP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 2770 820 2760 {lab=vdd}
C {lab_pin.sym} 820 2760 3 0 {name=p1042 sig_type=std_logic lab=vdd}
N 780 2800 760 2800 {lab=boost}
C {lab_pin.sym} 760 2800 0 0 {name=p1043 sig_type=std_logic lab=boost}
N 820 2830 820 2840 {lab=boostb}
C {lab_pin.sym} 820 2840 1 0 {name=p1044 sig_type=std_logic lab=boostb}
N 820 2800 840 2800 {lab=vdd}
C {lab_pin.sym} 840 2800 2 0 {name=p1045 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2800 0 0 {name=MBD l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 2770 1020 2760 {lab=bd}
C {lab_pin.sym} 1020 2760 3 0 {name=p1046 sig_type=std_logic lab=bd}
N 980 2800 960 2800 {lab=boostb}
C {lab_pin.sym} 960 2800 0 0 {name=p1047 sig_type=std_logic lab=boostb}
N 1020 2830 1020 2840 {lab=vss}
C {lab_pin.sym} 1020 2840 1 0 {name=p1048 sig_type=std_logic lab=vss}
N 1020 2800 1040 2800 {lab=vss}
C {lab_pin.sym} 1040 2800 2 0 {name=p1049 sig_type=std_logic lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tia_amp.sym} 0 0 0 0 {name=xamp}
N -120 -60 -140 -60 {lab=in}
C {lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=in}
N -120 -40 -140 -40 {lab=vref}
C {lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=vref}
N -120 0 -140 0 {lab=pd}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N -120 20 -140 20 {lab=vbn}
C {lab_pin.sym} -140 20 0 0 {name=l4 sig_type=std_logic lab=vbn}
N -120 40 -140 40 {lab=vbp}
C {lab_pin.sym} -140 40 0 0 {name=l5 sig_type=std_logic lab=vbp}
N -120 60 -140 60 {lab=vcp}
C {lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=vcp}
N 120 -60 140 -60 {lab=out}
C {lab_pin.sym} 140 -60 2 0 {name=l7 sig_type=std_logic lab=out}
N 0 -120 0 -140 {lab=vdd}
C {lab_pin.sym} 0 -140 3 0 {name=l8 sig_type=std_logic lab=vdd}
N 0 120 0 140 {lab=vss}
C {lab_pin.sym} 0 140 1 0 {name=l9 sig_type=std_logic lab=vss}
C {tia_fb.sym} 500 0 0 0 {name=xfb}
N 380 -40 360 -40 {lab=in}
C {lab_pin.sym} 360 -40 0 0 {name=l10 sig_type=std_logic lab=in}
N 620 -40 640 -40 {lab=out}
C {lab_pin.sym} 640 -40 2 0 {name=l11 sig_type=std_logic lab=out}
N 380 0 360 0 {lab=s0}
C {lab_pin.sym} 360 0 0 0 {name=l12 sig_type=std_logic lab=s0}
N 380 20 360 20 {lab=s1}
C {lab_pin.sym} 360 20 0 0 {name=l13 sig_type=std_logic lab=s1}
N 380 40 360 40 {lab=s2}
C {lab_pin.sym} 360 40 0 0 {name=l14 sig_type=std_logic lab=s2}
N 380 60 360 60 {lab=s3}
C {lab_pin.sym} 360 60 0 0 {name=l15 sig_type=std_logic lab=s3}
N 500 -100 500 -120 {lab=vdd}
C {lab_pin.sym} 500 -120 3 0 {name=l16 sig_type=std_logic lab=vdd}
N 500 100 500 120 {lab=vss}
C {lab_pin.sym} 500 120 1 0 {name=l17 sig_type=std_logic lab=vss}
C {tia_bias.sym} 0 400 0 0 {name=xbias}
N -120 340 -140 340 {lab=pd}
C {lab_pin.sym} -140 340 0 0 {name=l18 sig_type=std_logic lab=pd}
N 120 340 140 340 {lab=vbn}
C {lab_pin.sym} 140 340 2 0 {name=l19 sig_type=std_logic lab=vbn}
N 120 360 140 360 {lab=vbp}
C {lab_pin.sym} 140 360 2 0 {name=l20 sig_type=std_logic lab=vbp}
N 120 380 140 380 {lab=vcp}
C {lab_pin.sym} 140 380 2 0 {name=l21 sig_type=std_logic lab=vcp}
N 120 400 140 400 {lab=vref}
C {lab_pin.sym} 140 400 2 0 {name=l22 sig_type=std_logic lab=vref}
N 0 280 0 260 {lab=vdd}
C {lab_pin.sym} 0 260 3 0 {name=l23 sig_type=std_logic lab=vdd}
N 0 520 0 540 {lab=vss}
C {lab_pin.sym} 0 540 1 0 {name=l24 sig_type=std_logic lab=vss}
C {tia_dec.sym} 500 400 0 0 {name=xdec}
N 380 340 360 340 {lab=g0}
C {lab_pin.sym} 360 340 0 0 {name=l25 sig_type=std_logic lab=g0}
N 380 360 360 360 {lab=g1}
C {lab_pin.sym} 360 360 0 0 {name=l26 sig_type=std_logic lab=g1}
N 380 380 360 380 {lab=pd}
C {lab_pin.sym} 360 380 0 0 {name=l27 sig_type=std_logic lab=pd}
N 620 340 640 340 {lab=s0}
C {lab_pin.sym} 640 340 2 0 {name=l28 sig_type=std_logic lab=s0}
N 620 360 640 360 {lab=s1}
C {lab_pin.sym} 640 360 2 0 {name=l29 sig_type=std_logic lab=s1}
N 620 380 640 380 {lab=s2}
C {lab_pin.sym} 640 380 2 0 {name=l30 sig_type=std_logic lab=s2}
N 620 400 640 400 {lab=s3}
C {lab_pin.sym} 640 400 2 0 {name=l31 sig_type=std_logic lab=s3}
N 500 280 500 260 {lab=vdd}
C {lab_pin.sym} 500 260 3 0 {name=l32 sig_type=std_logic lab=vdd}
N 500 520 500 540 {lab=vss}
C {lab_pin.sym} 500 540 1 0 {name=l33 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=pin lab=in}
C {opin.sym} -400 40 0 0 {name=pout lab=out}
C {ipin.sym} -400 80 0 0 {name=ppd lab=pd}
C {ipin.sym} -400 120 0 0 {name=pg0 lab=g0}
C {ipin.sym} -400 160 0 0 {name=pg1 lab=g1}
C {iopin.sym} -400 200 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=pvss lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA, 1710 to 1980 MHz: signal path and bias} -320 -200 0 0 0.4 0.4 {}
C {ipin.sym} -240 -20 0 0 {name=p1 lab=RFIN}
C {opin.sym} 240 -20 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 240 100 0 0 {name=p3 lab=VCC}
C {iopin.sym} 240 120 0 0 {name=p4 lab=GND}
C {ipin.sym} -240 140 0 0 {name=p5 lab=EN}
C {cascode.sym} 0 0 0 0 {name=xcascode}
C {bias.sym} 0 140 0 0 {name=xbias}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 80 -20 0 1 {name=l2 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=VSW}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 80 20 0 1 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 100 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 120 0 1 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 140 0 1 {name=l10 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 80 160 0 1 {name=l11 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 80 180 0 1 {name=l12 sig_type=std_logic lab=VB2}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core, cascode} -200 -380 0 0 0.4 0.4 {}
N 0 -60 0 -100 {lab=MID}
N 0 -100 0 -140 {lab=MID}
N 0 -100 -200 -100 {lab=MID}
N -60 0 -120 0 {lab=B1}
N -120 0 -200 0 {lab=B1}
N 0 60 0 80 {lab=E1}
N 0 80 -120 80 {lab=E1}
N -120 80 -200 80 {lab=E1}
N -60 -200 -200 -200 {lab=B2}
N 0 -260 0 -300 {lab=C2}
N 0 -300 100 -300 {lab=C2}
N 60 0 120 0 {lab=GND}
N 60 -200 120 -200 {lab=GND}
N 120 -200 120 0 {lab=GND}
N 120 0 200 0 {lab=GND}
C {ipin.sym} -200 0 0 0 {name=p1 lab=B1}
C {iopin.sym} -200 80 0 1 {name=p2 lab=E1}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=MID}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=B2}
C {iopin.sym} 100 -300 0 0 {name=p5 lab=C2}
C {iopin.sym} 200 0 0 0 {name=p6 lab=GND}
C {q1_array.sym} 0 0 0 0 {name=xq1}
C {q2_array.sym} 0 -200 0 0 {name=xq2}
C {cex.sym} -120 40 0 0 {name=xcex}

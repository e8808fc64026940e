v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C_ex, 4 x cap_cmim 14.09 um square} -160 -160 0 0 0.4 0.4 {}
N 0 -30 0 -60 {lab=PLUS}
N 0 30 0 60 {lab=MINUS}
N 200 -30 200 -60 {lab=PLUS}
N 200 30 200 60 {lab=MINUS}
N 400 -30 400 -60 {lab=PLUS}
N 400 30 400 60 {lab=MINUS}
N 600 -30 600 -60 {lab=PLUS}
N 600 30 600 60 {lab=MINUS}
N -80 -60 0 -60 {lab=PLUS}
N 0 -60 200 -60 {lab=PLUS}
N 200 -60 400 -60 {lab=PLUS}
N 400 -60 600 -60 {lab=PLUS}
N -80 60 0 60 {lab=MINUS}
N 0 60 200 60 {lab=MINUS}
N 200 60 400 60 {lab=MINUS}
N 400 60 600 60 {lab=MINUS}
C {iopin.sym} -80 -60 0 1 {name=p1 lab=PLUS}
C {iopin.sym} -80 60 0 1 {name=p2 lab=MINUS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=14.09e-6
l=14.09e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2
model=cap_cmim
w=14.09e-6
l=14.09e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3
model=cap_cmim
w=14.09e-6
l=14.09e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4
model=cap_cmim
w=14.09e-6
l=14.09e-6
m=1
spiceprefix=X
}

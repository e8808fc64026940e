* Two levels of subcircuits for the probe reader
.subckt lna RFIN RFOUT VCC GND EN
xcore RFIN RFOUT VCC GND core
xbias VCC EN GND VSW bias
.ends

.subckt core A Y VDD VSS
XQ1 MID A VSS VSS npn13G2 Nx=10
XQ2 Y VDD MID VSS npn13G2 Nx=10
XC1 A Y cap_cmim w=10u l=10u m=1
.ends

.subckt bias VDD ON VSS OUT
XM0 G G VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XM1 OUT G VSS VSS sg13_lv_nmos w=4u
+ l=2u ng=1 m=1
XP0 OUT ON VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XR1 VDD G VSS rppd w=1u l=10u m=1 b=0
.ends

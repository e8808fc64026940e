* netlist of the mismatch study's tests: a bias and a cascode cut to a few devices
.subckt lna RFIN RFOUT VCC GND EN
xcascode RFIN RFOUT VSW VB1 VB2 GND cascode
xbias VCC EN GND VSW VB1 VB2 bias
.ends

.subckt cascode RFIN RFOUT VCC VB1 VB2 GND
XRB_1 VB1 G GND rppd w=1e-06 l=1.919e-05 m=1 b=0
XQ1_1 MID B1 E1 GND npn13G2 Nx=10
XQ1_2 MID B1 E1 GND npn13G2 Nx=10
XCIN_1 RFIN G cap_cmim w=1.946e-05 l=1.946e-05 m=1
.ends

.subckt bias VCC EN GND VSW VB1 VB2
XMPA XA PG VSW VSW sg13_hv_pmos w=40u l=2u ng=4 m=1
XMPB PG PG VSW VSW sg13_hv_pmos w=40u l=2u ng=4 m=1
XQA_1 B B GND GND npn13G2 Nx=1
XQA_2 B B GND GND npn13G2 Nx=1
XQ8_1 C8 B E8 GND npn13G2 Nx=1
XQ8_2 C8 B E8 GND npn13G2 Nx=1
XRPTAT_1 E8 GND GND rppd w=1e-06 l=1.524e-05 m=1 b=0
XMPM G0 PG VSW VSW sg13_hv_pmos w=40u l=2u ng=4 m=1
XM0 G0 G0 GND GND sg13_lv_nmos w=8u l=4u ng=1 m=1
XM1_1 DM1 G1 GND GND sg13_lv_nmos w=8u l=4u ng=1 m=1
XM1_2 DM1 G1 GND GND sg13_lv_nmos w=8u l=4u ng=1 m=1
XMDA XA XA B GND sg13_hv_nmos w=20u l=1u ng=4 m=1
XMDB PG XA C8 GND sg13_hv_nmos w=20u l=1u ng=4 m=1
XMP0 D0 D0 VSW VSW sg13_hv_pmos w=40u l=2u ng=4 m=1
XMP1_1 VB1 D0 VSW VSW sg13_hv_pmos w=40u l=2u ng=4 m=1
XQR_1 VB1 BR GND GND npn13G2 Nx=1
XQR_2 VB1 BR GND GND npn13G2 Nx=1
XRN_1 VB1 BR GND rppd w=1e-06 l=1.919e-05 m=1 b=0
XMSW VSW ENB VCC VCC sg13_hv_pmos w=2000u l=0.45u ng=100 m=1
.ends

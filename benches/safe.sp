* LNA input level that keeps every HBT under its V_CE limit, at 1.71, 1.845 and 1.98 GHz
XDUT in out vcc 0 en lna
VVCC vcc 0 {vdd}
VEN en 0 {vdd}

* available power in dBm, reached over the first 5 ns so that the output match does not ring above
* its settled swing
.param level = -36
.param freq = 1.845e9
BRF src 0 V = {0.6324555320336759 * exp(0.1151292546497023 * level)} * min(time / 5n, 1) * sin({6.283185307179586 * freq} * time)
RS src in 50
RL out 0 50
CPIN in 0 150f
CPOUT out 0 150f

.control
* one enabled run of 25 ns for each frequency and level; benches/safe.py reads the echoed peaks
foreach frequency 1.71e9 1.845e9 1.98e9
alterparam freq = $frequency
foreach level -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6
alterparam level = $level
reset
* saved device currents: written by python -m howtune.probes from build/netlist/lna.spice; do not edit
save all @q.xdut.xcascode.xq1_1.qnpn13g2[ic] @q.xdut.xcascode.xq1_2.qnpn13g2[ic] @q.xdut.xcascode.xq1_3.qnpn13g2[ic] @q.xdut.xcascode.xq1_4.qnpn13g2[ic] @q.xdut.xcascode.xq1_5.qnpn13g2[ic]
* end of saved device currents
tran 20p 25n
* device probes: written by python -m howtune.probes from build/netlist/lna.spice; do not edit
let vce = unitvec(51)
let lv = unitvec(78)
* hbt xcascode.xq1_1
let vce[0] = vecmax(v(xdut.xcascode.mid) - v(xdut.xcascode.e1))
* hbt xcascode.xq1_2
let vce[1] = vecmax(v(xdut.xcascode.mid) - v(xdut.xcascode.e1))
* hbt xcascode.xq1_3
let vce[2] = vecmax(v(xdut.xcascode.mid) - v(xdut.xcascode.e1))
* hbt xcascode.xq1_4
let vce[3] = vecmax(v(xdut.xcascode.mid) - v(xdut.xcascode.e1))
* hbt xcascode.xq1_5
let vce[4] = vecmax(v(xdut.xcascode.mid) - v(xdut.xcascode.e1))
* hbt xcascode.xq2_1
let vce[5] = vecmax(v(xdut.xcascode.c2) - v(xdut.xcascode.mid))
* hbt xcascode.xq2_2
let vce[6] = vecmax(v(xdut.xcascode.c2) - v(xdut.xcascode.mid))
* hbt xcascode.xq2_3
let vce[7] = vecmax(v(xdut.xcascode.c2) - v(xdut.xcascode.mid))
* hbt xcascode.xq2_4
let vce[8] = vecmax(v(xdut.xcascode.c2) - v(xdut.xcascode.mid))
* hbt xcascode.xqd_1
let vce[9] = vecmax(v(xdut.vsw) - v(xdut.xcascode.vq))
* hbt xcascode.xqd_2
let vce[10] = vecmax(v(xdut.vsw) - v(xdut.xcascode.vq))
* hbt xcascode.xqd_3
let vce[11] = vecmax(v(xdut.vsw) - v(xdut.xcascode.vq))
* hbt xcascode.xqd_4
let vce[12] = vecmax(v(xdut.vsw) - v(xdut.xcascode.vq))
* hbt xbias.xqa_1
let vce[13] = vecmax(v(xdut.xbias.b))
* hbt xbias.xqa_2
let vce[14] = vecmax(v(xdut.xbias.b))
* hbt xbias.xqa_3
let vce[15] = vecmax(v(xdut.xbias.b))
* hbt xbias.xqa_4
let vce[16] = vecmax(v(xdut.xbias.b))
* hbt xbias.xq8_1
let vce[17] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_2
let vce[18] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_3
let vce[19] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_4
let vce[20] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_5
let vce[21] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_6
let vce[22] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_7
let vce[23] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_8
let vce[24] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_9
let vce[25] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_10
let vce[26] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_11
let vce[27] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_12
let vce[28] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_13
let vce[29] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_14
let vce[30] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_15
let vce[31] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_16
let vce[32] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_17
let vce[33] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_18
let vce[34] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_19
let vce[35] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_20
let vce[36] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_21
let vce[37] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_22
let vce[38] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_23
let vce[39] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_24
let vce[40] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_25
let vce[41] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_26
let vce[42] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_27
let vce[43] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_28
let vce[44] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_29
let vce[45] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_30
let vce[46] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_31
let vce[47] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xq8_32
let vce[48] = vecmax(v(xdut.xbias.c8) - v(xdut.xbias.e8))
* hbt xbias.xqr_1
let vce[49] = vecmax(v(xdut.vb1))
* hbt xbias.xqr_2
let vce[50] = vecmax(v(xdut.vb1))
* lv xbias.xm0
let lv[0] = vecmax(abs(0))
let lv[1] = vecmax(abs(v(xdut.xbias.g0)))
let lv[2] = vecmax(abs(v(xdut.xbias.g0)))
let lv[3] = vecmax(abs(v(xdut.xbias.g0)))
let lv[4] = vecmax(abs(v(xdut.xbias.g0)))
let lv[5] = vecmax(abs(0))
* lv xbias.xmsl
let lv[6] = vecmax(abs(0))
let lv[7] = vecmax(abs(v(xdut.xbias.sl)))
let lv[8] = vecmax(abs(v(xdut.xbias.sl)))
let lv[9] = vecmax(abs(v(xdut.xbias.sl)))
let lv[10] = vecmax(abs(v(xdut.xbias.sl)))
let lv[11] = vecmax(abs(0))
* lv xbias.xm1_1
let lv[12] = vecmax(abs(v(xdut.xbias.dm1) - v(xdut.xbias.g1)))
let lv[13] = vecmax(abs(v(xdut.xbias.dm1)))
let lv[14] = vecmax(abs(v(xdut.xbias.dm1)))
let lv[15] = vecmax(abs(v(xdut.xbias.g1)))
let lv[16] = vecmax(abs(v(xdut.xbias.g1)))
let lv[17] = vecmax(abs(0))
* lv xbias.xm1_2
let lv[18] = vecmax(abs(v(xdut.xbias.dm1) - v(xdut.xbias.g1)))
let lv[19] = vecmax(abs(v(xdut.xbias.dm1)))
let lv[20] = vecmax(abs(v(xdut.xbias.dm1)))
let lv[21] = vecmax(abs(v(xdut.xbias.g1)))
let lv[22] = vecmax(abs(v(xdut.xbias.g1)))
let lv[23] = vecmax(abs(0))
* lv xbias.xmb_1
let lv[24] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[25] = vecmax(abs(v(xdut.xbias.db)))
let lv[26] = vecmax(abs(v(xdut.xbias.db)))
let lv[27] = vecmax(abs(v(xdut.xbias.g0)))
let lv[28] = vecmax(abs(v(xdut.xbias.g0)))
let lv[29] = vecmax(abs(0))
* lv xbias.xmb_2
let lv[30] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[31] = vecmax(abs(v(xdut.xbias.db)))
let lv[32] = vecmax(abs(v(xdut.xbias.db)))
let lv[33] = vecmax(abs(v(xdut.xbias.g0)))
let lv[34] = vecmax(abs(v(xdut.xbias.g0)))
let lv[35] = vecmax(abs(0))
* lv xbias.xmb_3
let lv[36] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[37] = vecmax(abs(v(xdut.xbias.db)))
let lv[38] = vecmax(abs(v(xdut.xbias.db)))
let lv[39] = vecmax(abs(v(xdut.xbias.g0)))
let lv[40] = vecmax(abs(v(xdut.xbias.g0)))
let lv[41] = vecmax(abs(0))
* lv xbias.xmb_4
let lv[42] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[43] = vecmax(abs(v(xdut.xbias.db)))
let lv[44] = vecmax(abs(v(xdut.xbias.db)))
let lv[45] = vecmax(abs(v(xdut.xbias.g0)))
let lv[46] = vecmax(abs(v(xdut.xbias.g0)))
let lv[47] = vecmax(abs(0))
* lv xbias.xmb_5
let lv[48] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[49] = vecmax(abs(v(xdut.xbias.db)))
let lv[50] = vecmax(abs(v(xdut.xbias.db)))
let lv[51] = vecmax(abs(v(xdut.xbias.g0)))
let lv[52] = vecmax(abs(v(xdut.xbias.g0)))
let lv[53] = vecmax(abs(0))
* lv xbias.xmb_6
let lv[54] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[55] = vecmax(abs(v(xdut.xbias.db)))
let lv[56] = vecmax(abs(v(xdut.xbias.db)))
let lv[57] = vecmax(abs(v(xdut.xbias.g0)))
let lv[58] = vecmax(abs(v(xdut.xbias.g0)))
let lv[59] = vecmax(abs(0))
* lv xbias.xmb_7
let lv[60] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[61] = vecmax(abs(v(xdut.xbias.db)))
let lv[62] = vecmax(abs(v(xdut.xbias.db)))
let lv[63] = vecmax(abs(v(xdut.xbias.g0)))
let lv[64] = vecmax(abs(v(xdut.xbias.g0)))
let lv[65] = vecmax(abs(0))
* lv xbias.xmb_8
let lv[66] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[67] = vecmax(abs(v(xdut.xbias.db)))
let lv[68] = vecmax(abs(v(xdut.xbias.db)))
let lv[69] = vecmax(abs(v(xdut.xbias.g0)))
let lv[70] = vecmax(abs(v(xdut.xbias.g0)))
let lv[71] = vecmax(abs(0))
* lv xbias.xmb_9
let lv[72] = vecmax(abs(v(xdut.xbias.db) - v(xdut.xbias.g0)))
let lv[73] = vecmax(abs(v(xdut.xbias.db)))
let lv[74] = vecmax(abs(v(xdut.xbias.db)))
let lv[75] = vecmax(abs(v(xdut.xbias.g0)))
let lv[76] = vecmax(abs(v(xdut.xbias.g0)))
let lv[77] = vecmax(abs(0))
let ic1_ma = (@q.xdut.xcascode.xq1_1.qnpn13g2[ic] + @q.xdut.xcascode.xq1_2.qnpn13g2[ic] + @q.xdut.xcascode.xq1_3.qnpn13g2[ic] + @q.xdut.xcascode.xq1_4.qnpn13g2[ic] + @q.xdut.xcascode.xq1_5.qnpn13g2[ic]) * 1e3
* end of device probes
let vce_run_v = vecmax(vce)
echo "safe-level $frequency $level $&vce_run_v"
destroy $curplot
end
end
.endc
.end

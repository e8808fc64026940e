* LNA operating point, powered down
XDUT in out vcc 0 en lna
VVCC vcc 0 {vdd}
VEN en 0 0

* ports and pads
RS in 0 50
RL out 0 50
CPIN in 0 150f
CPOUT out 0 150f

.control
op

* device probes: written by python -m howtune.probes from build/netlist/lna.spice; do not edit
let vce = unitvec(51)
let lv = unitvec(78)
* hbt xcascode.xq1_1
let vce[0] = v(xdut.xcascode.mid) - v(xdut.xcascode.e1)
* hbt xcascode.xq1_2
let vce[1] = v(xdut.xcascode.mid) - v(xdut.xcascode.e1)
* hbt xcascode.xq1_3
let vce[2] = v(xdut.xcascode.mid) - v(xdut.xcascode.e1)
* hbt xcascode.xq1_4
let vce[3] = v(xdut.xcascode.mid) - v(xdut.xcascode.e1)
* hbt xcascode.xq1_5
let vce[4] = v(xdut.xcascode.mid) - v(xdut.xcascode.e1)
* hbt xcascode.xq2_1
let vce[5] = v(xdut.xcascode.c2) - v(xdut.xcascode.mid)
* hbt xcascode.xq2_2
let vce[6] = v(xdut.xcascode.c2) - v(xdut.xcascode.mid)
* hbt xcascode.xq2_3
let vce[7] = v(xdut.xcascode.c2) - v(xdut.xcascode.mid)
* hbt xcascode.xq2_4
let vce[8] = v(xdut.xcascode.c2) - v(xdut.xcascode.mid)
* hbt xcascode.xqd_1
let vce[9] = v(xdut.vsw) - v(xdut.xcascode.vq)
* hbt xcascode.xqd_2
let vce[10] = v(xdut.vsw) - v(xdut.xcascode.vq)
* hbt xcascode.xqd_3
let vce[11] = v(xdut.vsw) - v(xdut.xcascode.vq)
* hbt xcascode.xqd_4
let vce[12] = v(xdut.vsw) - v(xdut.xcascode.vq)
* hbt xbias.xqa_1
let vce[13] = v(xdut.xbias.b)
* hbt xbias.xqa_2
let vce[14] = v(xdut.xbias.b)
* hbt xbias.xqa_3
let vce[15] = v(xdut.xbias.b)
* hbt xbias.xqa_4
let vce[16] = v(xdut.xbias.b)
* hbt xbias.xq8_1
let vce[17] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_2
let vce[18] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_3
let vce[19] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_4
let vce[20] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_5
let vce[21] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_6
let vce[22] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_7
let vce[23] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_8
let vce[24] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_9
let vce[25] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_10
let vce[26] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_11
let vce[27] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_12
let vce[28] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_13
let vce[29] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_14
let vce[30] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_15
let vce[31] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_16
let vce[32] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_17
let vce[33] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_18
let vce[34] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_19
let vce[35] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_20
let vce[36] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_21
let vce[37] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_22
let vce[38] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_23
let vce[39] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_24
let vce[40] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_25
let vce[41] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_26
let vce[42] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_27
let vce[43] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_28
let vce[44] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_29
let vce[45] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_30
let vce[46] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_31
let vce[47] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xq8_32
let vce[48] = v(xdut.xbias.c8) - v(xdut.xbias.e8)
* hbt xbias.xqr_1
let vce[49] = v(xdut.vb1)
* hbt xbias.xqr_2
let vce[50] = v(xdut.vb1)
* lv xbias.xm0
let lv[0] = abs(0)
let lv[1] = abs(v(xdut.xbias.g0))
let lv[2] = abs(v(xdut.xbias.g0))
let lv[3] = abs(v(xdut.xbias.g0))
let lv[4] = abs(v(xdut.xbias.g0))
let lv[5] = abs(0)
* lv xbias.xmsl
let lv[6] = abs(0)
let lv[7] = abs(v(xdut.xbias.sl))
let lv[8] = abs(v(xdut.xbias.sl))
let lv[9] = abs(v(xdut.xbias.sl))
let lv[10] = abs(v(xdut.xbias.sl))
let lv[11] = abs(0)
* lv xbias.xm1_1
let lv[12] = abs(v(xdut.xbias.dm1) - v(xdut.xbias.g1))
let lv[13] = abs(v(xdut.xbias.dm1))
let lv[14] = abs(v(xdut.xbias.dm1))
let lv[15] = abs(v(xdut.xbias.g1))
let lv[16] = abs(v(xdut.xbias.g1))
let lv[17] = abs(0)
* lv xbias.xm1_2
let lv[18] = abs(v(xdut.xbias.dm1) - v(xdut.xbias.g1))
let lv[19] = abs(v(xdut.xbias.dm1))
let lv[20] = abs(v(xdut.xbias.dm1))
let lv[21] = abs(v(xdut.xbias.g1))
let lv[22] = abs(v(xdut.xbias.g1))
let lv[23] = abs(0)
* lv xbias.xmb_1
let lv[24] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[25] = abs(v(xdut.xbias.db))
let lv[26] = abs(v(xdut.xbias.db))
let lv[27] = abs(v(xdut.xbias.g0))
let lv[28] = abs(v(xdut.xbias.g0))
let lv[29] = abs(0)
* lv xbias.xmb_2
let lv[30] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[31] = abs(v(xdut.xbias.db))
let lv[32] = abs(v(xdut.xbias.db))
let lv[33] = abs(v(xdut.xbias.g0))
let lv[34] = abs(v(xdut.xbias.g0))
let lv[35] = abs(0)
* lv xbias.xmb_3
let lv[36] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[37] = abs(v(xdut.xbias.db))
let lv[38] = abs(v(xdut.xbias.db))
let lv[39] = abs(v(xdut.xbias.g0))
let lv[40] = abs(v(xdut.xbias.g0))
let lv[41] = abs(0)
* lv xbias.xmb_4
let lv[42] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[43] = abs(v(xdut.xbias.db))
let lv[44] = abs(v(xdut.xbias.db))
let lv[45] = abs(v(xdut.xbias.g0))
let lv[46] = abs(v(xdut.xbias.g0))
let lv[47] = abs(0)
* lv xbias.xmb_5
let lv[48] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[49] = abs(v(xdut.xbias.db))
let lv[50] = abs(v(xdut.xbias.db))
let lv[51] = abs(v(xdut.xbias.g0))
let lv[52] = abs(v(xdut.xbias.g0))
let lv[53] = abs(0)
* lv xbias.xmb_6
let lv[54] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[55] = abs(v(xdut.xbias.db))
let lv[56] = abs(v(xdut.xbias.db))
let lv[57] = abs(v(xdut.xbias.g0))
let lv[58] = abs(v(xdut.xbias.g0))
let lv[59] = abs(0)
* lv xbias.xmb_7
let lv[60] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[61] = abs(v(xdut.xbias.db))
let lv[62] = abs(v(xdut.xbias.db))
let lv[63] = abs(v(xdut.xbias.g0))
let lv[64] = abs(v(xdut.xbias.g0))
let lv[65] = abs(0)
* lv xbias.xmb_8
let lv[66] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[67] = abs(v(xdut.xbias.db))
let lv[68] = abs(v(xdut.xbias.db))
let lv[69] = abs(v(xdut.xbias.g0))
let lv[70] = abs(v(xdut.xbias.g0))
let lv[71] = abs(0)
* lv xbias.xmb_9
let lv[72] = abs(v(xdut.xbias.db) - v(xdut.xbias.g0))
let lv[73] = abs(v(xdut.xbias.db))
let lv[74] = abs(v(xdut.xbias.db))
let lv[75] = abs(v(xdut.xbias.g0))
let lv[76] = abs(v(xdut.xbias.g0))
let lv[77] = abs(0)
let ic1_ma = (@q.xdut.xcascode.xq1_1.qnpn13g2[ic] + @q.xdut.xcascode.xq1_2.qnpn13g2[ic] + @q.xdut.xcascode.xq1_3.qnpn13g2[ic] + @q.xdut.xcascode.xq1_4.qnpn13g2[ic] + @q.xdut.xcascode.xq1_5.qnpn13g2[ic]) * 1e3
* end of device probes

* figures
let ioff_ua = -i(vvcc) * 1e6
let vce_max_v = vecmax(vce)
let lv_vmax_v = vecmax(lv)
print ioff_ua vce_max_v lv_vmax_v
let vsw_mv = v(xdut.vsw) * 1e3
print vsw_mv

.endc
.end

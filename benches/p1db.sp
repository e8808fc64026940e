* LNA output 1 dB compression at 1.71, 1.845 and 1.98 GHz
XDUT in out vcc 0 en lna
VVCC vcc 0 {vdd}
VEN en 0 {vdd}

* available power in dBm as a voltage, each level reached over the first 1 ns of its step. Under
* compression the DC of Q1's base and of V_B2 settles with time constants of 30 to 50 ns and moves the
* gain up at some corners and down at others, so a fast sweep reads OP1dB off in either sense (30 ns
* steps: 0.8 dB high at slow_hot, 0.3 dB low at fast_cold). Held 80 ns a level from -18 dBm, it comes
* within 0.1 dB of levels held until settled
VLEVEL level 0 PWL(0n -40 20n -40 21n -36 40n -36 41n -32 60n -32 61n -28 80n -28 81n -24 100n -24
+ 101n -21 120n -21 121n -18 200n -18 201n -17 280n -17 281n -16 360n -16 361n -15 440n -15 441n -14
+ 520n -14 521n -13 600n -13 601n -12 680n -12 681n -11 760n -11 761n -10 840n -10 841n -9 920n -9
+ 921n -8 1000n -8)

* the tone behind 50 ohm: sqrt(8 * 50 ohm * 1 mW) = 0.632456 V of amplitude is 0 dBm available
.param freq = 1.71e9
BRF src 0 V = 0.6324555320336759 * exp(0.1151292546497023 * v(level)) * sin({6.283185307179586 * freq} * time)
RS src in 50
RL out 0 50
CPIN in 0 150f
CPOUT out 0 150f

.control
set wr_singlescale
set wr_vecnames

* peaks of every sweep, in a plot of their own: each sweep's plot is destroyed once written
setplot new
set peaks = $curplot
let vce_runs = vector(3)
let lv_runs = vector(3)
let index = 0

* sweep, probe and write each frequency for benches/p1db.py as run_1.71e9, run_1.845e9 and run_1.98e9
foreach frequency 1.71e9 1.845e9 1.98e9
alterparam freq = $frequency
reset
* saved device currents: written by python -m howtune.probes from build/netlist/lna.spice; do not edit
save all @q.xdut.xcascode.xq1_1.qnpn13g2[ic] @q.xdut.xcascode.xq1_2.qnpn13g2[ic] @q.xdut.xcascode.xq1_3.qnpn13g2[ic] @q.xdut.xcascode.xq1_4.qnpn13g2[ic] @q.xdut.xcascode.xq1_5.qnpn13g2[ic]
* end of saved device currents
tran 10p 1000n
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
let {$peaks}.vce_runs[{$peaks}.index] = vecmax(vce)
let {$peaks}.lv_runs[{$peaks}.index] = vecmax(lv)
let {$peaks}.index = {$peaks}.index + 1
wrdata run_$frequency v(level) v(src) v(out)
destroy $curplot
end

* peaks over the three sweeps
setplot $peaks
let vce_peak_v = vecmax(vce_runs)
let lv_peak_v = vecmax(lv_runs)
print vce_peak_v lv_peak_v
.endc
.end

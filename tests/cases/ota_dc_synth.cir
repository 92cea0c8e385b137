* Synthetic OTA and bias of known DC gain for benches/ota_dc.sp
* (tests/test_ota_dc.py). Written here. The test puts the kit's models
* before these and the bench (its title line dropped) after them, so the
* bench's own measurement runs on
*   out = 0.85 + (x > 0 ? a1 x : a2 x), x = v(inp) - v(inn), within 0 .. vdd:
*   gain a1 above 0.85 V and a2 below, so the least gain in 0.6-1.1 V is
*   min(a1, a2). Supply current 258 uA while vbp is below vdd - 0.5 V, 1 uA
*   otherwise; the bias puts vbp at vbpv. span scales the output swing: at
*   span < 1 the output never leaves 0.85 +- 0.25 span V.
.param a1=3000 a2=5000 vbpv=0.57 span=1
.subckt gs_ota inp inn out n1 cz vbp vbn pd vdd vss
Bo o1 vss V = max(0.85 - 0.5 * span, min(0.85 + 0.5 * span, 0.85 + (V(inp,inn) > 0 ? a1*V(inp,inn) : a2*V(inp,inn))))
Ro o1 out 10k
Bi vdd vss I = V(vdd,vbp) > 0.5 ? 258e-6 : 1e-6
Rn1 n1 vss 1meg
Rcz cz vss 1meg
.ends gs_ota
.subckt gs_bias pd vbp vbn vdd vss
Vbp vbp vss {vbpv}
Vbn vbn vss 0.78
Rl vdd vss 90k
.ends gs_bias

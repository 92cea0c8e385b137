* Synthetic OTA of known DC gain for benches/ota_dc.sp
* (tests/test_ota_dc.py). Written here. The test puts the kit's models
* before these and the bench (its title line dropped) after them, so the
* bench's own measurement runs on
*   out = 0.85 + (x > 0 ? a1 x : a2 x), x = v(inp) - v(inn), within 0 .. vdd:
*   gain a1 above 0.85 V and a2 below, so the least gain in 0.6-1.1 V is
*   min(a1, a2). Supply current irun while vbp is below vdd - 0.5 V (the
*   bench's bias core puts it ~0.75 V below), 1 uA otherwise. span scales
*   the output swing: the output never leaves 0.85 +- 0.5 span V.
.param a1=3000 a2=5000 irun=258e-6 span=1
.subckt gs_ota inp inn out n1 cz vbp vbn pd vdd vss g7 p8
Bo o1 vss V = max(0.85 - 0.5 * span, min(0.85 + 0.5 * span, 0.85 + (V(inp,inn) > 0 ? a1*V(inp,inn) : a2*V(inp,inn))))
Ro o1 out 10k
Bi vdd vss I = V(vdd,vbp) > 0.5 ? irun : 1e-6
Rn1 n1 vss 1meg
Rcz cz vss 1meg
Rg7 g7 vss 1meg
Rp8 p8 vss 1meg
.ends gs_ota

* Synthetic OTA, trim bank and bias of known DC gain (tests/test_bench_meas.py).
* Written here. The test puts the kit's models, gs_tgate and gs_inv before
* these and benches/ota.sp (its title line dropped) after them, so the
* bench's own measurement runs on
*   out = 0.85 + (x > 0 ? a1 x : a2 x), x = v(inp) - v(inn), within 0 .. vdd:
*   gain a1 above 0.85 V and a2 below, so the least gain in 0.6-1.1 V is
*   min(a1, a2); a 10 kohm output resistance into the bench's loads gives
*   the loops a pole. Supply current 258 uA while vbp is below vdd - 0.5 V,
*   1 uA otherwise; the bias puts vbp at vbpv. The bench's $ROOT is the
*   project's root (the test puts it in).
.param a1=3000 a2=5000 vbpv=0.57
.subckt gs_ota inp inn out n1 cz vbp vbn pd vdd vss g7 p8
Bo o1 vss V = max(0, min(V(vdd), 0.85 + (V(inp,inn) > 0 ? a1*V(inp,inn) : a2*V(inp,inn))))
Ro o1 out 10k
Bi vdd vss I = V(vdd,vbp) > 0.5 ? 258e-6 : 1e-6
Rn1 n1 vss 1meg
Rcz cz vss 1meg
Rg7 g7 p8 60k
.ends gs_ota
.subckt gs_rztrim a b c0 c1 c2 c3 vdd vss
Rz a b 3k
.ends gs_rztrim
.subckt gs_bias pd vbp vbn vdd vss
Vbp vbp vss {vbpv}
* vbn at 0: the bench's gs_g7rst copies (stage/gs_stage.spice: XN8b-d on
* vbn, XM8b-d on p8) then carry no current, so the supply current is the
* synthetic OTA's alone
Vbn vbn vss 0
.ends gs_bias

* gs_comp's preamplifier noise (benches/decbudget.py, after the sign-off's
* header and cells): the cell with both inputs at 0.9 V (the calibration
* step's settled level), en high, stb high (auto-zero ended, the coupling
* caps' latch-side plates floating as in a decision), fire low (the latch
* in reset). The floating plates get their DC level from 1 Tohm resistors to
* the cell's own vb (hierarchical nodes; their noise lies below ~3 Hz,
* outside the band read). .noise of v(lp) - v(lm), the latch's inputs,
* against Vd in series with inp; the gain at 10 MHz from an ac run.
*   comp_out_uv   output noise at the latch's inputs, 1 MHz - 10 GHz
*   comp_gain     |v(lp) - v(lm)| / |vd| at 10 MHz
Xc inp inm stb fire en q vdd 0 gs_comp
Vdd vdd 0 {vdd}
Vcm cm 0 0.9
Vd inp cm dc 0 ac 1
Vm inm cm 0
Ven en 0 {vdd}
Vstb stb 0 {vdd}
Vfire fire 0 0
Xld q qn vdd 0 gs_inv wn=0.42
R1 xc.a2p xc.vb 1T
R2 xc.a2m xc.vb 1T
R3 xc.lp xc.vb 1T
R4 xc.lm xc.vb 1T
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_comp_ua = -i(Vdd) * 1e6
echo "i_comp_ua = $&i_comp_ua"
ac lin 1 10meg 10meg
let comp_gain = mag(v(xc.lp) - v(xc.lm))
echo "comp_gain = $&comp_gain"
noise v(xc.lp, xc.lm) Vd dec 20 1meg 10g
setplot noise1
wrdata compnoise.txt onoise_spectrum
.endc
.end

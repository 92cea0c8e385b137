gs_ota with gs_rztrim: open-loop gain, and loop gain in the phi2 and phi1 loops at all 16 codes
* Three copies of OTA + trim bank, biased from one gs_bias (pd low):
*  XA/XTA  phi2 loop: Cs = two 0.5 pF MIM from x, bottom plates to vref through
*          closed gs_tgates (the stage's ref switches, wn=4 wp=8); Cf 0.5 pF
*          MIM x -> out; on out the next stage's CL 1 pF MIM through a gs_tgate
*          and Ch, Ct 0.25 pF MIM through gs_tgates wn=1 wp=2 (the stage's hold
*          and track switches); 20 fF wire on x, n1, cz, out. beta ~0.32.
*  XB/XTB  phi1 reset loop: x shorted to out by the phi1e gs_tgate (wn=12
*          wp=16, the stage's); Cs (two 0.5 pF) on x, bottom plates to vin
*          (held at vref) through the stage's vin switches (wn=10 wp=20: the
*          least resistance in series with Cs, so the least damping that the
*          stage gives this loop; in calibration its wn=4 wp=8 ref switches
*          stand there); Cf has both plates on x and out; no other load on
*          out. beta = 1.
*  XG/XTG  open loop for the DC gain: inp = vref, inn = vref + vd, vd swept.
* Loop gain: Tian's double injection at each OTA's output, between the OTA pin
* (A side, node oa / ob) and the network (B side, node la / lb): Vinj (series,
* v(B) - v(A)) and Iinj (into A). With run 1 (voltage injection) and run 2
* (current injection):
*   Tv = -v(A)/v(B) (run 1),  Ti = (1 + i(Vinj))/(-i(Vinj)) (run 2),
*   T = (Tv Ti - 1)/(Tv + Ti + 2)      (Middlebrook's combination)
* T > 0 at DC in a negative feedback loop; PM = 180 + the unwrapped phase of T
* where |T| falls through 1. The DC point is kept: Vinj is 0 V at DC and Iinj
* 0 A, and Rdc (1 Tohm, x to out, bench only) gives the floating phi2 node x
* its DC level (at 1 kHz Cf is 300 Mohm).
* Codes: bits from {vdd} through two gs_inv each (the bits arrive from logic);
* the code is changed by alterparam and reset.

.param b0=0 b1=0 b2=0 b3=1 vd=0
* gs_g7rst (g7's phi1e reset and p8's copies) from the stage's file
.include $ROOT/stage/gs_stage.spice

* ---- supplies, reference, bias ----
Vdd vdd 0 {vdd}
* each OTA (and its trim bank's inverters) has its own supply so that its
* current is read alone
Vda vda 0 {vdd}
Vdb vdb 0 {vdd}
Vdg vdg 0 {vdd}
Vref vref0 0 0.6
Rref vref0 vref 50
Vpd pd0 0 0
Rpd pd0 pd 100
* Bias: gs_bias itself (pd low), loaded by the three OTAs as the stage loads
* it. Its DC solution is not unique: the beta multiplier's zero-current state
* solves it too, and the start-up branch acts on pd and supply edges, which a
* DC analysis does not have. The operating point found here is the running
* one at all three corners (i_ota_ua below); the figures are printed only if
* the two closed-loop OTAs draw at least 100 uA at every code's operating
* point and the open-loop one at least 20 uA all through the DC sweep (its
* output rails there, and its tail alone is ~35-60 uA; the zero-current state
* draws ~1 uA), so a bias that fails to run fails every row of this bench. (A stand-in of ideal controlled sources, the first
* cut of this bench, put the OTA at 231 / 294 uA at ss_cold / ff_hot where
* gs_bias gives ~184 / ~365 uA.)
Xbias pd vbp vbn vdd 0 gs_bias

* ---- code bits: logic levels from {vdd}, buffered by two inverters ----
Vb0 q0 0 {b0*vdd}
Vb1 q1 0 {b1*vdd}
Vb2 q2 0 {b2*vdd}
Vb3 q3 0 {b3*vdd}
Xi0a q0 r0 vdd 0 gs_inv
Xi0b r0 c0 vdd 0 gs_inv
Xi1a q1 r1 vdd 0 gs_inv
Xi1b r1 c1 vdd 0 gs_inv
Xi2a q2 r2 vdd 0 gs_inv
Xi2b r2 c2 vdd 0 gs_inv
Xi3a q3 r3 vdd 0 gs_inv
Xi3b r3 c3 vdd 0 gs_inv

* ---- phi2 loop ----
XA vref xa oa n1a cza vbp vbn pd vda 0 g7a p8a gs_ota
* the stage's g7 reset: open in phi2
Xg7A g7a p8a 0 vbn vda 0 gs_g7rst
XTA n1a cza c0 c1 c2 c3 vda 0 gs_rztrim
VinjA la oa dc 0 ac 0
IinjA 0 oa dc 0 ac 0
XCsA1 xa bA1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsA2 xa bA2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSA1 bA1 vref vdd vdd vdd 0 gs_tgate wn=4 wp=8
XSA2 bA2 vref vdd vdd vdd 0 gs_tgate wn=4 wp=8
XCfA xa la sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSL la nl vdd vdd vdd 0 gs_tgate wn=10 wp=20
XCL nl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XSH la nh vdd vdd vdd 0 gs_tgate wn=1 wp=2
XCH nh 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XST la nt vdd vdd vdd 0 gs_tgate wn=1 wp=2
XCT nt 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
CwxA xa 0 20f
Cw1A n1a 0 20f
CwzA cza 0 20f
CwoA la 0 20f
RdcA xa la 1T

* ---- phi1 reset loop ----
XB vref xb ob n1b czb vbp vbn pd vdb 0 g7b p8b gs_ota
* the stage's g7 reset: closed in phi1e, as the reset switch XSE
Xg7B g7b p8b vdb vbn vdb 0 gs_g7rst
XTB n1b czb c0 c1 c2 c3 vdb 0 gs_rztrim
VinjB lb ob dc 0 ac 0
IinjB 0 ob dc 0 ac 0
XCsB1 xb bB1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsB2 xb bB2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSB1 bB1 vref vdd vdd vdd 0 gs_tgate wn=10 wp=20
XSB2 bB2 vref vdd vdd vdd 0 gs_tgate wn=10 wp=20
XCfB xb lb sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSE xb lb vdd vdd vdd 0 gs_tgate wn=12 wp=16
CwxB xb 0 20f
Cw1B n1b 0 20f
CwzB czb 0 20f
CwoB lb 0 20f

* ---- open loop, DC gain ----
Vvd xg vref {vd}
XG vref xg og n1g czg vbp vbn pd vdg 0 g7g p8g gs_ota
Xg7G g7g p8g 0 vbn vdg 0 gs_g7rst
XTG n1g czg c0 c1 c2 c3 vdg 0 gs_rztrim
XCfG og 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
* ---- DC gain: least -d(og)/d(vd) where og is in 0.6 .. 1.1 V ----
* a coarse sweep finds vd0, where og crosses 0.85 V; a fine one (5 uV
* steps, +-200 uV: 0.85 +- 0.4 V at 2000 V/V) reads the gain around it;
* each step moves og by 10 mV or more. (One sweep of 10 uV steps over
* +-4 mV read 0.1 dB more at ff_hot, 66.26 against 66.15 dB; 2 and 5 uV
* steps here read alike.)
* The two loop copies are unpowered for the sweeps (Vda = Vdb = 0): with
* their closed loops powered, the Newton iteration from one sweep point to
* the next failed at every point under the sign-off's HSPICE compatibility
* mode and gmin stepping ran each time (~6 s a point, 13 minutes for the
* bench at tt alone); unpowered they draw nothing from the bias lines that
* XG shares (gates only), so XG's points are the same (design note 101).
alter Vda dc = 0
alter Vdb dc = 0
dc Vvd -4m 4m 200u
meas dc vd0 when v(og)=0.85 fall=1
let vlo = vd0 - 200e-6
let vhi = vd0 + 200e-6
dc Vvd $&vlo $&vhi 5u
let ag = -deriv(v(og))
let igmin = vecmin(-i(vdg))
set biasok = 1
if igmin lt 20e-6
  set biasok = 0
end
let inr = (v(og) ge 0.6) * (v(og) le 1.1)
let npts = mean(inr) * length(inr)
let gdb = 0
if npts > 2
  let agm = ag * inr + 1e12 * (1 - inr)
  let gdb = db(abs(vecmin(agm)))
else
  echo "ota: the output does not span 0.6 .. 1.1 V in the offset sweep; gain_db = 0"
end
set gain_db = "$&gdb"
* the loop copies powered again, from vdd's own level
let vsup = v(vdd)[0]
alter Vda dc = $&vsup
alter Vdb dc = $&vsup
* ---- supply current of one OTA (with its trim bank) at the mid code ----
op
let iota = -i(vda) * 1e6
set i_ota_ua = "$&iota"
if (-i(vda) lt 100e-6) | (-i(vdb) lt 100e-6) | (-i(vdg) lt 20e-6)
  set biasok = 0
end
* ---- 16 codes, both loops ----
set pmmin = 360
set pm2l = ( )
set pm1l = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  op
  if (-i(vda) lt 100e-6) | (-i(vdb) lt 100e-6)
    set biasok = 0
  end
  destroy all
  alter VinjA ac = 1
  alter VinjB ac = 1
  alter IinjA ac = 0
  alter IinjB ac = 0
  ac dec 20 1k 3g
  set p_ac1 = "$curplot"
  alter VinjA ac = 0
  alter VinjB ac = 0
  alter IinjA ac = 1
  alter IinjB ac = 1
  ac dec 20 1k 3g
  let tva = -{$p_ac1}.v(oa) / {$p_ac1}.v(la)
  let tia = (1 + i(vinja)) / (-i(vinja))
  let ta = (tva * tia - 1) / (tva + tia + 2)
  let tvb = -{$p_ac1}.v(ob) / {$p_ac1}.v(lb)
  let tib = (1 + i(vinjb)) / (-i(vinjb))
  let tb = (tvb * tib - 1) / (tvb + tib + 2)
  let tadb = db(ta)
  let taph = 180 / pi * cph(ta)
  let tbdb = db(tb)
  let tbph = 180 / pi * cph(tb)
  * crossover: |T| falls monotonically through 0 dB in these loops, so the
  * points above 0 dB are the first k; interpolate between k-1 and k in log f
  let ka = mean(tadb gt 0) * length(tadb)
  let kb = mean(tbdb gt 0) * length(tbdb)
  if (ka < 1) | (ka > length(tadb) - 1) | (kb < 1) | (kb > length(tbdb) - 1)
    echo "ota: code $code: |T| does not fall through 0 dB inside 1 kHz .. 3 GHz"
    let p2 = 0
    let p1 = 0
    let fca = 0
  else
    let lf = ln(real(frequency))
    let ia = ka - 1
    let xa = tadb[$&ia] / (tadb[$&ia] - tadb[$&ka])
    let fca = exp(lf[$&ia] + xa * (lf[$&ka] - lf[$&ia]))
    let p2 = 180 + taph[$&ia] + xa * (taph[$&ka] - taph[$&ia])
    let ib = kb - 1
    let xb = tbdb[$&ib] / (tbdb[$&ib] - tbdb[$&kb])
    let fcb = exp(lf[$&ib] + xb * (lf[$&kb] - lf[$&ib]))
    let p1 = 180 + tbph[$&ib] + xb * (tbph[$&kb] - tbph[$&ib])
  end
  let pmin = $pmmin
  if p2 < pmin
    let pmin = p2
  end
  if p1 < pmin
    let pmin = p1
  end
  set pmmin = "$&pmin"
  set pm2l = ( $pm2l "$&p2" )
  set pm1l = ( $pm1l "$&p1" )
  set fc2_$code = "$&fca"
  echo "code $code: phi2 pm $&p2 deg at $&fca Hz; phi1 pm $&p1 deg"
  destroy all
end
let ugf = $fc2_8 / 1e6
if $biasok = 1
  echo "gain_db = $gain_db"
  echo "pm_min_deg = $pmmin"
  echo "ugf_mhz = $&ugf"
  echo "i_ota_ua = $i_ota_ua"
  * the phase margin of both loops at every code (the sweep's table reads
  * the phi2 loop's beside each code's settling time)
  let k = 0
  foreach p $pm2l
    echo "pm_phi2_c$&k = $p"
    let k = k + 1
  end
  let k = 0
  foreach p $pm1l
    echo "pm_phi1_c$&k = $p"
    let k = k + 1
  end
else
  echo "ota: gs_bias is not running in the operating point (an OTA under 100 uA); no figures"
end
.endc
.end

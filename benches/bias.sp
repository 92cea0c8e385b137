gs_bias start-up on the stage's load: pd release at a steady supply, and a supply ramp with pd low
* Two copies of gs_bias, each loading its vbp and vbn with gs_ota and gs_rztrim
* wired as gs_stage wires them, so that whatever hangs on the bias lines in the
* OTA (its mirrors, any decoupling) is what the start-up drives:
*   pd through two gs_inv (the stage's pd buffers) to gs_bias and gs_ota;
*   gs_ota inp at vref (0.6 V through 50 ohm), inn on the summing node x;
*   gs_rztrim from n1 to cz at code 8, its bits from logic levels through two
*   gs_inv each (the stage's code buffers);
*   the summing node closed as in phi1: x to out through the stage's phi1e
*   reset switch (gs_tgate wn=12 wp=16, on), Cs (two 0.5 pF MIM) from x to
*   bottom plates at vref through the vin switches (gs_tgate wn=10 wp=20, on),
*   Cf (0.5 pF MIM) from x to out, and on out the hold and track dummies
*   (0.25 pF MIM each through gs_tgate wn=2 wp=4, on), as out sees them in
*   phi1; the stage's wire estimates on x, n1, cz and out.
* Each copy has three supplies of one value: gs_bias's own (its current is
* i_bias), the OTA's with its trim bank (its current is the OTA's supply
* current: the tail, ~1/5, and the second stage XM7/XM6, ~4/5), and the logic's
* (buffers and switches).
*  (a) supplies at {vdd}; pd released at 2 us with a 1 ns edge through 100 ohm.
*  (b) supplies ramp 0 -> {vdd} from 0 to 10 us; pd held low through 100 ohm.
* Start: the last instant after the event at which the OTA's supply current
* is outside 1% of its final value; final value = its mean over 19.5-20 us.
* Event (a): pd release (2 us). Event (b): the end of the ramp (10 us): the
* final current belongs to the full supply, which only the ramp's end brings,
* and a time from the ramp start would hold the 10 us ramp itself. A current
* already within 1% at the ramp's end counts as 0; t_ramp_half_us says where
* in the ramp the OTA came on (the instant, from the ramp start, that its
* supply current first reached half its final value).
* No start (a final OTA supply current under 50 uA, a fifth of its design
* value at tt; a stopped bias leaves ~0): the start time printed is the whole
* run after the event (18 us for (a), 10 us for (b)), so that a fault reads
* far above 5 us.
* Figures: t_start_us (the later of the two), t_start_pd_us,
* t_start_ramp_us, t_ramp_half_us, i_ota_ua (the OTA's settled supply
* current, (a)), i_bias_ua (gs_bias's own supply current, (a), settled),
* iref_ua (half of it: the two branches of the core carry Iref each),
* i_bias_pd_na (gs_bias's supply current in pd, (a), before the release).

* gs_g7rst (g7's phi1e reset and p8's copies) from the stage's file
.include $ROOT/stage/gs_stage.spice

* ---- (a) pd release at a steady supply ----
Vdba vdba 0 {vdd}
Vdoa vdoa 0 {vdd}
Vdla vdla 0 {vdd}
Vrefa vrefsa 0 0.6
Rrefa vrefsa vrefa 50
Vpda pdas 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Rpda pdas pda 100
Xpa1 pda pdab vdla 0 gs_inv wn=0.84
Xpa2 pdab pdia vdla 0 gs_inv wn=0.84
Xba pdia vbpa vbna vdba 0 gs_bias
XOa vrefa xa outa n1a cza vbpa vbna pdia vdoa 0 g7a p8a gs_ota
* the stage's g7 reset and p8 copies (no phases here: the switch open)
Xg7a g7a p8a 0 vbna vdoa 0 gs_g7rst
XRa n1a cza c0a c1a c2a c3a vdoa 0 gs_rztrim
Xca0 0 c0ab vdla 0 gs_inv wn=0.84
Xca0b c0ab c0a vdla 0 gs_inv wn=0.84
Xca1 0 c1ab vdla 0 gs_inv wn=0.84
Xca1b c1ab c1a vdla 0 gs_inv wn=0.84
Xca2 0 c2ab vdla 0 gs_inv wn=0.84
Xca2b c2ab c2a vdla 0 gs_inv wn=0.84
Xca3 vdla c3ab vdla 0 gs_inv wn=0.84
Xca3b c3ab c3a vdla 0 gs_inv wn=0.84
Xrsa xa outa vdla vdla vdla 0 gs_tgate wn=12 wp=16
XCsa1 xa bsa1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsa2 xa bsa2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
Xssa1 bsa1 vrefa vdla vdla vdla 0 gs_tgate wn=10 wp=20
Xssa2 bsa2 vrefa vdla vdla vdla 0 gs_tgate wn=10 wp=20
XCfa xa outa sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
Xhda outa hda vdla vdla vdla 0 gs_tgate wn=2 wp=4
XChda hda 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xtda outa tda vdla vdla vdla 0 gs_tgate wn=2 wp=4
XCtda tda 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwxa xa 0 10f
Cwna n1a 0 10f
Cwza cza 0 10f
Cwoa outa 0 20f

* ---- (b) supply ramp with pd low ----
Vdbb vdbb 0 PWL(0 0 10u {vdd})
Vdob vdob 0 PWL(0 0 10u {vdd})
Vdlb vdlb 0 PWL(0 0 10u {vdd})
Vrefb vrefsb 0 0.6
Rrefb vrefsb vrefb 50
Rpdb pdb 0 100
Xpb1 pdb pdbb vdlb 0 gs_inv wn=0.84
Xpb2 pdbb pdib vdlb 0 gs_inv wn=0.84
Xbb pdib vbpb vbnb vdbb 0 gs_bias
XOb vrefb xb outb n1b czb vbpb vbnb pdib vdob 0 g7b p8b gs_ota
Xg7b g7b p8b 0 vbnb vdob 0 gs_g7rst
XRb n1b czb c0b c1b c2b c3b vdob 0 gs_rztrim
Xcb0 0 c0bb vdlb 0 gs_inv wn=0.84
Xcb0b c0bb c0b vdlb 0 gs_inv wn=0.84
Xcb1 0 c1bb vdlb 0 gs_inv wn=0.84
Xcb1b c1bb c1b vdlb 0 gs_inv wn=0.84
Xcb2 0 c2bb vdlb 0 gs_inv wn=0.84
Xcb2b c2bb c2b vdlb 0 gs_inv wn=0.84
Xcb3 vdlb c3bb vdlb 0 gs_inv wn=0.84
Xcb3b c3bb c3b vdlb 0 gs_inv wn=0.84
Xrsb xb outb vdlb vdlb vdlb 0 gs_tgate wn=12 wp=16
XCsb1 xb bsb1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsb2 xb bsb2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
Xssb1 bsb1 vrefb vdlb vdlb vdlb 0 gs_tgate wn=10 wp=20
Xssb2 bsb2 vrefb vdlb vdlb vdlb 0 gs_tgate wn=10 wp=20
XCfb xb outb sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
Xhdb outb hdb vdlb vdlb vdlb 0 gs_tgate wn=2 wp=4
XChdb hdb 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xtdb outb tdb vdlb vdlb vdlb 0 gs_tgate wn=2 wp=4
XCtdb tdb 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwxb xb 0 10f
Cwnb n1b 0 10f
Cwzb czb 0 10f
Cwob outb 0 20f

* Gear integration: the currents read here are supply currents, which
* carry every capacitor's current. With the trapezoidal default the
* schematic at ss_cold read its start at 5.8 us while every node of the
* released copy stood still from ~5 us on: the supply currents sat 1 %
* (the OTA's) and 11 % (gs_bias's) off their final values, point to point,
* until the other copy's ramp ended at 10 us and its breakpoint reset the
* step (trapezoidal ringing of capacitor currents; doc/design-notes.md 67).
.options method=gear
.control
set num_threads=1
save i(Vdoa) i(Vdob) i(Vdba)
tran 2n 20u 0 2n
let ioa = -i(Vdoa)
let iob = -i(Vdob)
let iba = -i(Vdba)
meas tran ioa_fin avg ioa from=19.5u to=20u
meas tran iob_fin avg iob from=19.5u to=20u
meas tran iba_fin avg iba from=19.5u to=20u
meas tran iba_pd avg iba from=1.5u to=1.95u
* last instant outside the 1% band, after each event
let tev_a = 2u
let tev_b = 10u
let outa = abs(ioa - ioa_fin) gt 0.01*abs(ioa_fin)
let outb = abs(iob - iob_fin) gt 0.01*abs(iob_fin)
let lasta = vecmax(time * outa * (time gt tev_a))
let lastb = vecmax(time * outb * (time gt tev_b))
let ta = lasta - tev_a
let tb = lastb - tev_b
if ta < 0
  let ta = 0
end
if tb < 0
  let tb = 0
end
* no start: a final OTA supply current under a fifth of its design value
if ioa_fin < 50u
  let ta = 20u - tev_a
end
if iob_fin < 50u
  let tb = 20u - tev_b
end
* first instant of (b) at half the final OTA supply current
let halfb = vecmin(time + 1 * (iob lt 0.5*iob_fin))
if iob_fin < 50u
  let halfb = 20u
end
let t_ramp_half_us = halfb * 1e6
let t_start_pd_us = ta * 1e6
let t_start_ramp_us = tb * 1e6
let t_start_us = t_start_pd_us
if t_start_ramp_us > t_start_us
  let t_start_us = t_start_ramp_us
end
let i_ota_ua = ioa_fin * 1e6
let i_bias_ua = iba_fin * 1e6
let iref_ua = i_bias_ua / 2
let i_bias_pd_na = iba_pd * 1e9
echo "t_start_us = $&t_start_us"
echo "t_start_pd_us = $&t_start_pd_us"
echo "t_start_ramp_us = $&t_start_ramp_us"
echo "t_ramp_half_us = $&t_ramp_half_us"
echo "i_ota_ua = $&i_ota_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "iref_ua = $&iref_ua"
echo "i_bias_pd_na = $&i_bias_pd_na"
.endc
.end

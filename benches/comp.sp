gs_comp: input-referred error at t = h, decision time, sign, current
* t and h are the stage's 0.25 pF MIM caps (11.03 um) on one source, out,
* each through the stage's 2/4 um gs_tgate, with the stage's timing and
* gates (stage/gs_stage.spice): gs_strobe (lr 134, as the stage's) makes
* stb ~27 ns after phi2 rises at tt; Ct tracks out until the strobe
* (stbb), Ch through phi1 and phi2e (hph = phi1 OR phi2e), and gs_comp
* fires on fire = phi2 AND NOT phi2e; it auto-zeroes while stb is low.
* Period 400 ns as the wake harness: phi1 0-200, phi2 225-375, phi2e
* 225-363 ns.
* Controls: 100 ohm, 1 ns edges; en high from 10 ns to 2100 ns.
* out (100 ohm source): vcm - 0.3 V in phi1 (the reset level; the
* calibration step is 0.3 V), ramping to vcm over 225-235 ns; at 275 ns
* (after the strobe at every corner) it steps by -(dv + dseq) until
* 385 ns, so that t (held at the strobe) less h (held at phi2e's fall) is
* dv + dseq, while during the auto-zero both follow the same out. dv is the searched differential (dc),
* dseq a fixed sequence 0, 0, +5, -5, +5 mV over events 0..4 (event k:
* period k), so that q rises (event 2), falls (3) and rises (4) through the
* SR latch.
* Figures:
*   vos_mv       dv at which q flips in event 1, at vcm 0.9 V (where out ends
*                in the stage's 0.3 V calibration step: the level at which the
*                stage decides), binary search, 12 steps on +-16 mV, an
*                800 ns run a step; q read from 778 to 798 ns, after phi2's
*                fall: the comparator's residual offset, both switches'
*                charge and kickback included, referred to t - h
*   err_mv       |vos_mv|
*   q_pos, q_neg q (0/1) for +5 mV and -5 mV: q read from 2 ns before phi2
*                falls (where gs_cal reads it) until the next phi2e falls
*                (held by the SR latch); q_pos = 1 only if high throughout
*                both +5 mV events, q_neg = 1 if high anywhere in the -5 mV one
*   q_cm_ok      1 when q_pos = 1 and q_neg = 0 also at vcm 1.2 V and 1.3 V
*   t_dec_ns     phi2e's fall (50%) to q at 10% (falling, event 3) or 90%
*                (rising, event 4) of vdd, the later of the two, at vcm
*                0.9 V; phi2 falls 12 ns after phi2e; t_dec_cm_ns the same,
*                worst of 1.2 and 1.3 V; t_fire_ns, phi2e's fall to the
*                latch clock at 50% (event 4)
*   kick_mv      step of t from 1 ns before phi2e falls to 11 ns after
*                (event 4, vcm 0.9 V: the firing's kickback on t, through the
*                preamplifier's gates)
*   i_en_ua      mean comparator supply current over a whole period with en
*                high (event 3, vcm 0.9 V: auto-zero, amplification, one
*                firing), the comparator's current while calibrating
*   i_off_ua     |mean comparator supply current| with en low, 2400-2600 ns
*                (en falls at 2100 ns; the coupling caps' charge has gone)
* A missing crossing is printed as its bound (100 ns), a threshold outside
* the search (or a q that can't be read) as +-16 mV, an unread kick as
* 1000 mV and an unread current as 1e6 uA; q_pos, q_neg and q_cm_ok start
* at their failing values: never left out, never a silent pass.

Vdd vdd 0 {vdd}
* the comparator's own supply, for its current
Vddc vddc 0 {vdd}

* controls, each through 100 ohm, 1 ns edges
Ven en_s 0 PWL(0 0 10n 0 11n {vdd} 2100n {vdd} 2101n 0)
Ren en_s en 100
Vcal cal_s 0 {vdd}
Rcal cal_s cal 100
Vp1 p1_s 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Rp1 p1_s phi1 100
Vp2 p2_s 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n)
Rp2 p2_s phi2 100
Vp2e p2e_s 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n)
Rp2e p2e_s phi2e 100

* the stage's strobe and gates (stage/gs_stage.spice): gs_strobe at the
* stage's lr (stb, stbb), hph = phi1 OR phi2e, and fire = phi2 AND NOT
* phi2e, with its devices
Xstb phi2 en stb stbb vdd 0 gs_strobe lr=134
XHN1 hphb phi1  0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN2 hphb phi2e 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHP1 hphm phi1  vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XHP2 hphb phi2e hphm vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xhph hphb hph vdd 0 gs_inv wn=1
Xp2i phi2 phi2b vdd 0 gs_inv wn=0.84
XFN1 fire phi2b 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN2 fire phi2e 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP1 firem phi2b vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XFP2 fire phi2e firem vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* out: vcm, the reset level in phi1, and the step after the strobe
Vcm cmn 0 0.9
Vrst rstn 0 PULSE(-0.3 0 225n 10n 1n 155n 400n)
Vdv dvn 0 0
Vseq seqn 0 PWL(0 0 850n 0 851n 5m 1250n 5m 1251n -5m 1650n -5m 1651n 5m)
Vpls pn 0 PULSE(0 1 275n 1n 1n 109n 400n)
Bo ob 0 V = v(cmn) + v(rstn) - (v(dvn) + v(seqn))*v(pn)
Ro ob out 100

* the track and hold caps and their switches, as in the stage
XSt out t stbb cal vdd 0 gs_tgate wn=2 wp=4
XSh out h hph cal vdd 0 gs_tgate wn=2 wp=4
XCt t 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCh h 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwt t 0 5f
Cwh h 0 5f

XDUT t h stb fire en q vddc 0 gs_comp
* next stage: one logic input
XLD q qn vdd 0 gs_inv wn=0.42

.control
set num_threads=1
save vdd q phi2e t h i(vddc) xdut.clk

* ---- threshold search at vcm 0.9 V, event 1 ----
* q is read as its least (or greatest) value from 778 to 798 ns; no meas,
* so that only the figures below are printed.
set lo = -16m
set hi = 16m
alter vdv dc = $hi
tran 50p 800n
let vhv = v(vdd)[0]/2
set vh = "$&vhv"
let qw = vecmin(v(q) + 10*((time lt 778n) | (time gt 798n)))
set okhi = 0
if qw gt $vh
  set okhi = 1
end
destroy all
alter vdv dc = $lo
tran 50p 800n
let qw = vecmax(v(q) - 10*((time lt 778n) | (time gt 798n)))
set oklo = 0
if qw lt $vh
  set oklo = 1
end
destroy all
let nit = 0
while nit lt 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vdv dc = $mid
  tran 50p 800n
  let qw = vecmin(v(q) + 10*((time lt 778n) | (time gt 798n)))
  if qw gt $vh
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
  let nit = nit + 1
end
let vos = 1000*($lo + $hi)/2
* out of the searched range: the bound, with its sign
if $okhi = 0
  let vos = 16
end
if $oklo = 0
  let vos = -16
end
let err = abs(vos)
echo "vos_mv = $&vos"
echo "err_mv = $&err"

* ---- sequence 0, 0, +5, -5, +5 mV at vcm 0.9, 1.2, 1.3 V ----
alter vdv dc = 0
* each figure starts at its failing bound and keeps it unless read
let tdec = 100
let tdeccm = 0
let tfire = 100
let kick = 1000
let ien = 1e6
let ioff = 1e6
let qpos = 0
let qneg = 1
let ncm = 0
foreach vc 0.9 1.2 1.3
  alter vcm dc = $vc
  tran 50p 2600n
  let vhh = v(vdd)[0]/2
  * q from 2 ns before phi2 falls to the next phi2e's fall: events 2 and
  * 4 at +5 mV, 3 at -5 mV
  let w2 = (time lt 1173n) | (time gt 1563n)
  let w3 = (time lt 1573n) | (time gt 1963n)
  let w4 = (time lt 1973n) | (time gt 2090n)
  let qmin2 = vecmin(v(q) + 10*w2)
  let qmin4 = vecmin(v(q) + 10*w4)
  let qmax3 = vecmax(v(q) - 10*w3)
  let pos = (qmin2 gt vhh) & (qmin4 gt vhh)
  let neg = qmax3 gt vhh
  * first sample past each threshold; none found -> time + 1 s
  let te3 = vecmin(time + ((v(phi2e) gt vhh) | (time lt 1550n) | (time gt 1600n)))
  let te4 = vecmin(time + ((v(phi2e) gt vhh) | (time lt 1950n) | (time gt 2000n)))
  let tf3 = vecmin(time + ((v(q) gt 0.2*vhh) | (time lt te3)))
  let tr4 = vecmin(time + ((v(q) lt 1.8*vhh) | (time lt te4)))
  let tc4 = vecmin(time + ((v(xdut.clk) lt vhh) | (time lt te4)))
  let dmax = 100n
  let dmax = tf3 - te3
  if tr4 - te4 gt dmax
    let dmax = tr4 - te4
  end
  * a wrong decision has no such edge: its bound
  if (pos = 0) | (neg = 1) | (dmax gt 100n)
    let dmax = 100n
  end
  if $vc = 0.9
    let tdec = dmax*1e9
    let tfire = 100
    let tfire = (tc4 - te4)*1e9
    if tfire gt 100
      let tfire = 100
    end
    * kick on t: 1 ns before phi2e falls against 11 ns after it
    let tk0 = vecmax(v(t) - 10*((time lt 1961n) | (time gt 1962n)))
    let tk1 = vecmax(v(t) - 10*((time lt 1973n) | (time gt 1974n)))
    let kick = 1000*(tk0 - tk1)
    * mean current over period 3 (1200-1600 ns), en high
    let wi = (time gt 1200n) & (time lt 1600n)
    let qi = integ(i(vddc)*wi)
    let ien = abs(1e6*qi[length(qi)-1]/400n)
    * mean current with en low, 2400-2600 ns (300 ns after en falls; no
    * firing edge in it)
    let wo = (time gt 2400n) & (time lt 2600n)
    let qo = integ(i(vddc)*wo)
    let ioff = abs(1e6*qo[length(qo)-1]/200n)
    let qpos = pos
    let qneg = neg
  else
    if dmax*1e9 gt tdeccm
      let tdeccm = dmax*1e9
    end
    if (pos = 1) & (neg = 0)
      let ncm = ncm + 1
    end
  end
  destroy all
end
let qcm = ncm = 2
echo "t_dec_ns = $&tdec"
echo "t_dec_cm_ns = $&tdeccm"
echo "t_fire_ns = $&tfire"
echo "q_pos = $&qpos"
echo "q_neg = $&qneg"
echo "q_cm_ok = $&qcm"
echo "kick_mv = $&kick"
echo "i_en_ua = $&ien"
echo "i_off_ua = $&ioff"
.endc
.end

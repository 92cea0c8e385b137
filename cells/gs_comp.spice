* gs_comp: auto-zeroed two-stage preamplifier, StrongARM latch, SR latch.
* Compares the stage's track and hold caps (inp = t, inm = h).
*
* Ports
*   inp inm  t and h
*   stb      the strobe (gs_strobe's stb): the preamplifier auto-zeroes while
*            stb is low and en is high, and stops at stb's rise, before stbb
*            opens Ct's track switch (an inverter and gs_tgate's NAND later:
*            with the az switches opening on the same gate delay as Ct's,
*            ~2 % of t's switch charge was stored with the offset, -0.27 mV
*            at ff_hot in the comp bench)
*   fire     the latch fires a delay (~2.5 ns at tt) after fire rises, and
*            resets when fire falls; the SR latch holds q meanwhile
*   en       enable (cmpen): preamplifier, bias and latch run only while en;
*            en low clears q to 0
*   q        1 when inp > inm at the firing (after the auto-zero's reference)
*
* Offset: output offset storage in both preamplifier stages. While stb is low
* t and h track out through identical switches, so the preamplifier's input
* difference is zero (up to those switches' own mismatch); the latch-side
* plates of the coupling caps Cc1 (stage 1 to stage 2) and Cc2 (stage 2 to
* the latch) are held at vb and to each other, so each stage's output offset
* stands across its coupling cap. At stb's rise the switches open, and
* afterwards each stage passes only the change of its input: t - h against
* its value during the auto-zero. Stage 1's and stage 2's offsets are
* stored; the latch's own offset (~4 mV sigma, a small pair) reaches the
* input divided by the preamplifier's gain (~46), and the az switches'
* charge mismatch divided by the gain before them.
* Speed: each stage's output pole is ~1 ns (RL times its load, the next
* coupling cap in series with the next gates; the two together 240 MHz at
* tt); the latch fires ~2.5 ns after fire (the firing delay below), when
* h's hold-switch charge (at phi2e's fall, just before fire rises, with
* its dummy) has passed both poles: the residual offset moved by 0.016 /
* 0.008 / -0.023 mV at tt / ss_cold / ff_hot against a firing ~5 ns after
* fire (comp bench, doc/design-notes.md 96).
* Current: only while en: ~4 uA reference, ~4.5 uA divider, 24 uA stage 1,
* 20 uA stage 2 at tt (design values); with en low the reference's PMOS
* switch is off, the tails' gates fall to vss, and only leakage flows. The
* StrongARM draws only while it fires.
* Figures (schematic, no mismatch; scratch runs of benches/comp.sp and of a
* .noise deck of this cell at 0.9 V, tt / ss_cold / ff_hot, commit 2a2a0d3):
*   gain to the latch's inputs 45.6 / 56.8 / 38.6, bandwidth 240 / 211 /
*   281 MHz; mean current while calibrating (en high, a whole period)
*   45.4 / 37.3 / 55.5 uA; with en low 87 pA / 5 nA at tt / ff_hot
*   (operating point).
*   Noise: the output noise at the latch's inputs (1 MHz - 10 GHz, az open)
*   over the gain is 0.35 / 0.27 / 0.42 mV rms at the input; the auto-zero
*   stores one sample of it and the decision takes another, ~110 ns later
*   and uncorrelated, so the decision sees sqrt 2 times that: 0.49 / 0.38 /
*   0.60 mV rms referred to t - h (the az switches' kT/C on Cc1, 0.26 mV,
*   adds ~0.04 mV over stage 1's gain).
*   Decision (comp bench, schematic, no mismatch; the runs of
*   doc/design-notes.md 96): 4.32 / 6.13 / 3.36 ns after phi2e's fall at tt /
*   ss_cold / ff_hot, 5.64 / 3.79 / 5.02 / 4.42 ns at x_ss_hot / x_ff_lowv
*   / x_ss_rclo / x_ff_rchi (phi2 falls at 12 ns); residual offset without
*   mismatch 0.090 / 0.043 / 0.129 mV and 0.004 / -0.043 / 0.027 / 0.090
*   mV.
*   Residual offset under mismatch (`signoff sim signoff/stage.toml comp
*   --corner tt --samples 16`, schematic, doc/design-notes.md 98): vos_mv
*   sigma 0.309 mV at tt (-0.37 .. +0.72 mV), the t and h switches' charge
*   included; with the long-L firing delay before it, 0.268 / 0.162 mV at
*   tt / ss_cold (commit 2a2a0d3; the StrongARM alone: 0.995 at tt); the
*   latch's own offset with its kickback is the larger share (note 88).
* Logic gates use L = 0.18 (NMOS) and L >= 0.35 (PMOS) for leakage in pd.
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um.
.subckt gs_comp inp inm stb fire en q vdd vss

* ---- enable, auto-zero gate ----
XENN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* azg = NOR(stb, enb): high while stb is low and en is high: the az
* switches' NMOS halves, one gate after stb (Ct's switch: stbb, then
* gs_tgate's NAND and inverter, two and three gates after stb)
XZN1 azg stb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZN2 azg enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZP1 azm stb vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XZP2 azg enb azm vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* the az switches' PMOS halves take stb itself on their gates (with en low
* they may conduct: the reference is off and vb sits at vss then), so that
* they open as stb rises, two gates before Ct's switch (stbb, then
* gs_tgate's NAND); the NMOS halves one gate after stb (azg)

* ---- reference: vdd -> PMOS switch (rt) -> Ra -> diode NMOS (vbn), and a
* divider rt -> vb -> vss ----
* I = (vdd - VGS) / Ra, ~4 uA at tt, mirrored into the tails. vb ~0.59 vdd
* (~1.07 V at 1.8 V): the latch-side bias of both coupling caps, i.e. the
* common mode of stage 2's and the latch's inputs. vb is its own divider:
* with vb tapped from Ra (vb = VGS + I Rb), the coupling caps' charge on vb
* during the auto-zero (out steps 0.3 V just before the strobe) still moved
* vb by 28 mV as it ended, the tails' current by ~1 %, and the stage-1
* tail node by 4.5 mV, which reached the held t (not the tracking h)
* through the pair's gate: -0.15 mV of t - h at tt (comp bench, scratch).
* res_high_po_0p35 ~1 kohm/um (gs_strobe's divider: 150 um, ~150 kohm).
XPE rt enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA rt vbn vss sky130_fd_pr__res_high_po_0p35 l=275
XRV1 rt vb vss sky130_fd_pr__res_high_po_0p35 l=162
XRV2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=238
* diode: nfet_01v8 L=1 W=2, 2 uA/um at 4 uA: gm/ID ~13 (gmid/ L=1.0 table),
* so the tails mirrored from it keep saturation down to ~0.15 V
XMD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* with en low the diode's gate is pulled to vss (no floating mirror)
XMDO vbn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- preamplifier stage 1: t and h in, resistor loads ----
* tail: 6 x the diode, ~24 uA
XT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pair: nfet_01v8_lvt for headroom (input common mode 0.9 V at ss_cold,
* 1.7 V, -40 C with the tail's ~0.15 V below it); L=0.5, W=3: 4 uA/um at
* 12 uA, gm/ID ~14 (gmid/ lvt L=0.5 table), gm ~0.17 mS; its offset (lvt,
* W L = 1.5 um^2: ~6 mV sigma) is stored, so the area serves only the
* loads on t and h (gate ~15 fF each, equal)
XA1 o1m inp s1 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2 o1p inm s1 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* loads: 50 um (~50 kohm): 0.6 V drop at 12 uA, gain gm RL ~8; with the
* load below, the pole is at ~0.6 ns
XL1 vdd o1m vss sky130_fd_pr__res_high_po_0p35 l=50
XL2 vdd o1p vss sky130_fd_pr__res_high_po_0p35 l=50
* coupling caps: MIM 4.85 x 4.85 um (~50 fF), 5 x stage 2's gate (~10 fF):
* ~0.83 of stage 1's output reaches stage 2
XC1P o1p a2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XC1M o1m a2m sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
* az switches: transmission gates of lvt devices at the least size (their
* charge is divided by the gain before them; the halves' charges partly
* cancel). Both halves: an lvt NMOS alone, its source at vb ~1.07 V, stayed
* off at ss_cold (1.7 V on the gate, body effect), and the PMOS alone is
* weak where vb is low; together they hold the plates at every corner.
XS1P a2p azg vb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1M a2m azg vb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PP a2p stb vb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1MP a2m stb vb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* and a transmission gate between the two plates: it ends the auto-zero
* with a2p = a2m whatever vb is doing. vb moves while the auto-zero ends:
* at phi1's 0.6 V the tail of stage 1 is in triode, and out's 0.3 V step
* ~25 ns before the strobe moves stage 1's output common mode by ~0.36 V,
* which the coupling caps pass to vb (-125 mV, recovering with ~30 ns);
* through the two sides' unequal switches alone that motion would leave
* a difference (~0.3 mV here per 10 % of Ron mismatch).
XE1N a2p azg a2m vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P a2p stb a2m vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- preamplifier stage 2 ----
* tail: 5 x the diode, ~20 uA
XT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair: lvt L=0.5 W=2: 5 uA/um at 10 uA, gm/ID ~13, gm ~0.13 mS; small,
* so that it loads stage 1 lightly; its offset is stored on Cc2
XB1 o2m a2p s2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 o2p a2m s2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads: 60 um (~60 kohm): 0.6 V drop, gain ~8, pole ~1 ns with the latch
XL3 vdd o2m vss sky130_fd_pr__res_high_po_0p35 l=60
XL4 vdd o2p vss sky130_fd_pr__res_high_po_0p35 l=60
* coupling caps: MIM 6 x 6 um (~76 fF), 5 x the latch's gate (~15 fF)
XC2P o2p lp sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC2M o2m lm sky130_fd_pr__cap_mim_m3_1 W=6 L=6
* the same transmission gates on the latch's inputs
XS2P lp azg vb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2M lm azg vb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PP lp stb vb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2MP lm stb vb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2N lp azg lm vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P lp stb lm vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- firing delay: fire -> NAND (with en) -> R -> MIM -> inverter -> AND en -> clk ----
* An RC of the preamplifier's own kinds of passive: res_high_po (its loads
* RL) into a MIM (its coupling caps), so that the delay follows the
* preamplifier's poles (RL times its load) over the passives' corners while
* gs_cal's reading instant, phi2's fall 12 ns after phi2e's, stays fixed.
* Its purpose: the latch fires after the preamplifier has passed h's
* hold-switch charge (at phi2e's fall, just before fire rises), as it passed
* t's at the strobe. R 10 um (~10 kohm) into the 10 x 10 um MIM (~210 fF):
* ~1.5 ns at tt to half the supply, 2.9 ns from phi2e's fall to the latch's
* clock, and the decision 4.3 / 6.1 / 3.4 ns after phi2e's fall at tt /
* ss_cold / ff_hot (comp bench; doc/design-notes.md 96): for the comp
* bench's inputs (t - h 5 mV from the threshold) dec is steady more than the
* 5.5 ns before phi2 falls that gs_cal's timing takes (flow/constraint.sdc)
* at every corner and crossing. A smaller input regenerates more slowly:
* near the search's landing, where t - h is a fraction of a code's signal,
* a decision at ss_cold comes after 6.5 ns, still before phi2 falls. The
* long-L NAND that was here (a current-limited pull-down, ~5 ns at tt)
* doubled at ss, 1.7 V, 85 C (dec 10.2 ns after fire at x_ss_hot, note 93). Gated by en (XD1E,
* XD1Q), so that the MIM is not charged every period in normal operation
* (210 fF x 1.8 V at 2.5 MS/s, ~1 uA).
XD1N sd0 fire sd1n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1E sd1n en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1P sd0 fire vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1Q sd0 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the NAND's ~1.5 kohm pull-down is ~15 % of R: the transistors' share of
* the delay
XRD sd0 sd1 vss sky130_fd_pr__res_high_po_0p35 l=10
XCD sd1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* restoring inverter after the slow node
XD2N sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND(sd2, en) -> clkb: series NMOS at 2x for a pull-down equal to one 0.84
XNA1 clkb sd2 na vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 na en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA1 clkb sd2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2 clkb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clock buffer: drives the tail gate and the five reset PMOS
XCBN clk clkb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBP clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM, inputs lp lm at vb (~1 V) plus the preamplified difference ----
* tail: W/L 1.5/0.5, weak, so the pair integrates before the cross-coupled
* NMOS switch on (their offset reaches lp - lm divided by that gain)
XT tail clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: W=3 L=0.5 (W L = 1.5 um^2, ~4 mV sigma with the cross-coupled
* pair: 3.36 mV um x sqrt 2 / sqrt 1.5 ~ 3.9 mV); divided by the
* preamplifier's ~50 it is < 0.1 mV at the input; its gate (~15 fF) sets Cc2
XM1 dp lp tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 dm lm tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled NMOS: L = 0.5 for the kit's smaller short-channel mismatch
XM3 x1 x2 dp vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 x2 x1 dm vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: act only after the NMOS have decided, minimum L
XM5 x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: outputs, both internal nodes and the tail node to vdd while clk is
* low (the tail node held, so the pair's gate charge does not drift); W = 1
XR1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 dm clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5 tail clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output buffers: identical loads on x1 and x2; s = 1 when x1 falls
* (inp > inm), r = 1 when x2 falls ----
XB1N s x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P s x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N r x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P r x2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- NOR SR latch: q = NOR3(r, qb, enb), qb = NOR2(s, q) ----
* s and r are both low while the StrongARM resets: the latch holds. en low
* forces q = 0. Series PMOS at 6x (three) and 4x (two) the NMOS width.
XQN1 q r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 q enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP1 qa1 r vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XQP2 qa2 qb qa1 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XQP3 q enb qa2 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XBN1 qb s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 qb1 s vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBP2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends gs_comp

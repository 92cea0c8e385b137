comp bench measurement case: a behavioural comparator of known figures
* The sources and nodes that benches/comp.sp's .control block reads (vdd,
* q, phi2e, t, h, i(vddc), xdut.clk) and alters (vdv, vcm), with the bench's
* timing: phi2e falls at T_k = 363.5 + 400 k ns (50%), en falls at 2100 ns.
*   vosc   threshold on dv (V): q = 1 when qsign (dv + dseq - vosc) > 0
*   tdf    phi2e's fall to q's fall, event 3 (s); tdr the same for every
*          other event (rising in event 4)
*   tdc12  added to both at vcm 1.2 V (s); tdc13 at 1.3 V (the bench's
*          own common mode, 0.9 V, adds nothing)
*   tclk   phi2e's fall to the latch clock (s)
*   kick   t's step at T_4 + 5 ns (V, downward)
*   ien    supply current with en high (A), ioff with en low
*   qsign  1: a right comparator; -1: its sense inverted
.param vdd=1.8 vosc=0.3m tdf=4n tdr=5n tdc12=1n tdc13=0.5n tclk=4.7n kick=0.2m ien=50u ioff=20n qsign=1
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ven en 0 PWL(0 0 10n 0 11n {vdd} 2100n {vdd} 2101n 0)
Bld vddc 0 I = v(en) > 0.9 ? {ien} : {ioff}
Vp2e phi2e 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n)
* breakpoints every 0.2 ns, so that q's steps are placed to ~0.2 ns
Vtick tick 0 PULSE(0 1 0 0.1n 0.1n 0.1n 0.4n)
Rtick tick 0 1k
Vcm cmn 0 0.9
Vdv dvn 0 0
Bt t 0 V = v(cmn) + v(dvn) - {kick}*(time > 1968.5n ? 1 : 0)
Bh h 0 V = v(cmn)
* D_k: event k's decision (dseq 0, 0, +5, -5, +5 mV), each from its own
* time T_k + its delay until the next event's
.param t0=363.5n
Bq q 0 V = {vdd}*(
+ time < t0 + tdr + (v(cmn) > 1.25 ? tdc13 : (v(cmn) > 1.05 ? tdc12 : 0)) ? 0 :
+ time < t0 + 400n + tdr + (v(cmn) > 1.25 ? tdc13 : (v(cmn) > 1.05 ? tdc12 : 0)) ? ({qsign}*(v(dvn) - {vosc}) > 0 ? 1 : 0) :
+ time < t0 + 800n + tdr + (v(cmn) > 1.25 ? tdc13 : (v(cmn) > 1.05 ? tdc12 : 0)) ? ({qsign}*(v(dvn) - {vosc}) > 0 ? 1 : 0) :
+ time < t0 + 1200n + tdf + (v(cmn) > 1.25 ? tdc13 : (v(cmn) > 1.05 ? tdc12 : 0)) ? ({qsign}*(v(dvn) + 5m - {vosc}) > 0 ? 1 : 0) :
+ time < t0 + 1600n + tdr + (v(cmn) > 1.25 ? tdc13 : (v(cmn) > 1.05 ? tdc12 : 0)) ? ({qsign}*(v(dvn) - 5m - {vosc}) > 0 ? 1 : 0) :
+ ({qsign}*(v(dvn) + 5m - {vosc}) > 0 ? 1 : 0))
.subckt synthclk vdd
Vc clk 0 PULSE(0 {vdd} {t0 + tclk} 0.1n 0.1n 7n 400n)
.ends
XDUT vdd synthclk

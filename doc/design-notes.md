# Design notes: failures met, their causes and fixes

Each entry: what failed, why, what changed. Figures name the run that made
them; all are schematic simulations (nothing is drawn yet). "signoff sim"
means `signoff sim signoff/stage.toml BENCH --corner C` from the project root.

## The stage and its calibration

1. **Hold and track switches of 10/20 um: the search ran to code 0.**
   Wake run at tt (signoff sim wake, first cut): every compare read
   undershoot. Opening a 10/20 um gs_tgate at 1.2 V put +35 mV on h and
   +51 mV on t (the PMOS half carries nearly all the channel charge there),
   unequal by ~16 mV, against ~2 mV per PM degree. Fix: the hold and track
   switches and their dummies are small (first 0.42/1, now 1/2 um, below),
   sized for injection rather than Ron; they work only in calibration.

2. **The comparator's tail coupled t onto h.** With small switches, h still
   rose ~3 mV while it was held: t swinging with out moved the StrongARM's
   shared tail node (a source follower on the larger input), and the tail
   coupled onto the floating h through the other input device's gate. Fix in
   gs_comp: a reset PMOS holds the tail at vdd while the latch resets, so the
   input pair is off and its gates see a fixed node.

3. **h sampled out as the phi2 switches opened.** Ch opened with phi2, and
   out jumped ~3 mV in that edge (the bottom-plate and load switches
   opening), +2.7 mV on h. Fix: the hold switch runs on phi2e, phi2 ending
   5 ns early (an interface change: the clock generator supplies phi2e beside
   phi1e), so Ch holds out while it is still quiet.

4. **The 0.6 V calibration step slewed, and no strobe could read damping.**
   With CsA = Cu stepping 0.6 V, x moved ~0.19 V at first, the input pair
   left its linear range, and out overshot by 3-5% (18-34 mV at codes 8..1,
   tt) then decayed from above without ever crossing its final value: every
   code read overshoot at any strobe after the peak. Fix: the calibration step
   is 0.3 V (CsA = 2 of the 8 Cu/4 units of Cs, CsB = 6), and the response
   then crosses its final value at a code-dependent instant (~13-16 ns after
   phi2 at tt), which the strobe reads. The gain of two rests on equal
   units (Cf = 4, Cs = 8).

5. **The track switch's lag read as undershoot.** With 0.42/1 um track
   switches (tau ~2 ns on 0.25 pF plus the comparator's gate) and the strobe
   at 15 ns, where out still rises at ~3 mV/ns, t lagged out by 6-8 mV and the
   search ran to 0 again. Fix: 1/2 um switches (tau ~1 ns, injection ~3.5 mV
   and now equal on h and t), and the strobe delay set at the crossing
   instant: gs_strobe lr = 56 um (~14.6 ns at tt), found by three wake runs
   at tt: lr 61 -> code 9 (with 1/2 um switches), lr 50 -> code 0,
   lr 56 -> code 7, PM 75.7 deg (loop bench, tt).

6. **A slow tail after every step (open).** After the fast part settles, out
   carries a ~2 mV tail (0.7% of the 0.3 V step) that decays with tau ~25 ns:
   vbp and vbn are kicked ~2 mV through the mirrors' gate-drain capacitance
   (the second-stage load, 120 um) and recover through the bias's diodes. It
   limits 0.1% settling of the 0.5 V step to ~54 ns at tt (wake run), well
   inside 150 ns, but it is what sets the settling time rather than the MST
   damping. A 2 pF MIM from vbp to vdd was tried in a scratch run: it held vbp
   near vdd after pd release and the bias did not start within the run, so
   it was not kept. Next: a local, stronger mirror reference in the OTA, or
   cascoded mirrors.

7. **Power-down current 2.22 uA at ff_hot (row: 2 uA).** pd bench at ff_hot:
   the logic gates of gs_inv and gs_tgate used L = 0.15, whose off PMOS leak
   ~48 nA/um there. Fix: logic NMOS L = 0.18 and PMOS L = 0.35 (width x2 for
   the edges): 0.041 uA (pd bench, ff_hot).

## Benches and tools

8. **MIM multiples.** The kit's cap_mim_m3_1 takes MF but does not multiply
   its capacitance by it (only the mismatch term reads `mult`), so a cap
   written as MF = 6 was one unit. Multiples are separate instances, which also
   gives each its own mismatch draw.

9. **Loop bench operating point.** A 1 Tohm resistor from x to out, to give x
   a DC level, lost to gmin (1e-12 S on every node) and left out at 0.16 V.
   Fix: 1 Gohm (its corner 0.3 kHz, far below the crossover).

10. **ngspice details.** `>` inside a .control expression is an output
    redirect (use `gt`); a source with a DC value starts the transient from it
    (pd must not carry DC 0); vectors of an earlier plot are out of sight after
    another analysis (keep them as variables); `save` limits what a later ac
    keeps, so the probe's nodes must be saved.

## From the block designs (each block's own bench)

11. **Bias start-up after a ramp was slow (3.3 us tt, 8 us ss_cold).** The
    start-up node could only reach vbp, and its gating condition failed at
    -40 C and 1.7 V. Fix: the start-up node is preset by pd and tied to vdd
    by a MIM (bias bench: t_start_us 0.10 / 0.18 / 0.09 at tt / ss_cold /
    ff_hot).
12. **Kit width binning.** One pfet W=20 L=1 carries 10.6% less than four W=5,
    one nfet W=10 8.9% more than five W=2 (bias bench). The bias bench builds
    its load from unit devices; the OTA's mirrors are still single wide
    devices (open).
13. **Strobe tracking.** An inverter threshold moved with vdd (+6% at ff,
    1.7 V); fixed by a comparator against a resistor divider of the RC's own
    drive (strobe bench: delay/RC within 0.3% at the three corners; +4.8% /
    -3.4% at the passives-against-transistors crossings).
14. **mst.py.** Solving Yang's eqs. 22-23 exactly gave Rz = 7.1 kohm where the
    transistor loop read 87 deg; the closed form (eqs. 24-25) lands within ~2
    deg of the transistors and is what the tool uses.
15. **OTA phi1-loop margin.** An input pair of W = 50 left the beta = 1 loop at
    50 deg at ff_hot; W = 20 gives 53-54 deg (ota bench).

## From the first whole sign-off run

16. **Phase margin with mismatch: 78.72 deg at tt sample 6 (row: at most
    78).** First whole `signoff run` (schematic): seven
    samples calibrated to codes 5-7 at 74.3-76.9 deg, sample 6 to code 8 at
    78.72 deg. Cause: the trim bank's steps were unequal. Its bypass
    switches were four equal W = 20 devices, and a closed switch leaves its
    Ron (~62 ohm) in series, so the Rz step ran 145 ohm at odd codes and
    331 ohm at 7 -> 8 (ratio 2.29; benches/rztrim.sp, added for this, tt),
    and the PM step 7 -> 8 was ~2.5 deg where others were ~0.5.
    - Attempt 1: binary-weighted switches (Ron_i = 2^i Ron_0, from W = 5 unit
      switches): the Rz steps equal within 0.7% at tt, 2.6% at ss_cold
      (rztrim bench). But the PM steps still ran 0.15-1.5 deg (ota bench,
      tt), while a scratch copy of the ota bench with an ideal linear Rz of the
      same values gave 0.52 deg at every code. The closed switches' channel
      capacitance (~9 fF each) toggles on the segment nodes next to cz: at
      code 8 fourteen unit switches are closed, at code 7 one.
    - Attempt 2: the switch gates driven through res_xhigh_po resistors
      (1 Mohm / switches per bit, tau ~9 ns), so that the gates follow their
      channels above ~50 MHz (ideal gate resistors in a scratch run first):
      the phi2-loop PM then rises smoothly with the code, 0.4-1.0 deg a step
      (ota bench, tt). With this and notes 17 and 19, the whole sign-off
      run of commit a0721a1 met the row: 73.7-76.8 deg over the 8 samples
      (codes 7-12), schematic.

17. **The ota bench's phi1 loop was lighter than the stage's.** Aligning the
    ota bench with the stage's switch sizes (bottom plates to vin through
    the wn=10 wp=20 vin switches, not wn=2 wp=4; the phi1e reset switch
    wn=12 wp=16, not 16/16) took the phi1 loop at tt from 49.6 deg to 37.6
    deg at code 14 (scratch runs of the ota bench, tt): a stronger switch in
    series with Cs leaves the out -> Ron_e -> Cs pole with less of its
    cancelling zero. The first bench had hidden a stability miss (row: at
    least 45). A wider phi1e switch (24/32) did not help (36.9 deg). Cause
    of the fall with code: the phi1 loop crosses at ~100 MHz and its third
    pole, ~1/(Rz (C1 || Cc)), falls toward it as Rz grows; the trim bank's
    closed-switch capacitance on cz made it worse at each MSB step (6 deg).
    Fix, in three steps, each an ota bench run: the gate resistors above;
    the trim span moved down by ~3.2 codes (R0 from 1.80 to 1.16 kohm), so
    code 15 is ~4.7 kohm at tt, where the search's codes (ss_cold lowest;
    tt, ff_hot and mismatch higher) still sit inside it (pm_min 47.1 / 40.4
    / 48.3 deg at tt / ss_cold / ff_hot); then resistors 2.85 um wide (a
    third of the poly capacitance) and the bits reordered so that bit 3's
    single switch, not bit 0's eight, sits at cz (51.8 / 47.3 / 48.3 deg).
    Those three runs still had the stand-in bias of note 19; with gs_bias:
    51.8 / 54.0 / 48.6 deg (the run of a0721a1). A larger Cc (0.45 pF)
    lifted the phi1 loop to 72-75 deg at low codes in a scratch run, but
    moves the OTA off its MST sizing; not taken.

18. **ss_cold calibrates to code 0, the end of the span (open, no row
    missed).** The run of a0721a1: the search at ss_cold ends on code 0 with the loop at
    72.5 deg (loop bench), so it would have gone lower; the span was moved
    down by ~3 codes (note 17) and ss_cold still sits there, while tt and
    ff_hot choose 9. The strobe tracks 1/wu within 0.3 % (strobe bench), so
    the spread is in where the response crosses its final value relative to
    1/wu, not in the strobe. Lowering the span further raises the phi1 loop's
    margin at high codes but takes it from ff_hot at code 0 (48.6 deg, the
    least there). Not yet traced further.
    The mstop bench (note 31; doc/mst.md) puts the MST Rz of the
    OTA at ss_cold at code 8.3 of the span (2104-5204 ohm), where the search
    chose 0: the span holds the MST point there, with codes to spare; the
    search's end on code 0 is the decision's (design review F1, F2), not
    the span's.

19. **The ota bench biased its OTAs from a stand-in.** Its first cut fed
    the mirrors from ideal controlled sources scaled as 1/R_hpo, because
    gs_bias's DC solution was not unique (the beta multiplier's
    zero-current state solves it too) and at ss_cold the operating point had
    landed there. With gs_bias itself, the OTA draws 258 / 184 / 364 uA at
    tt / ss_cold / ff_hot where the stand-in gave 258 / 231 / 294 uA, and the
    DC gain at ff_hot reads ~66.2 dB, not 67.8 (scratch runs of the ota
    bench). Two changes: (a) gs_bias has a weak always-on pull-up on its
    start-up node (XSW1, XSW2, ~0.2 uA), so the zero-current state is no
    longer a DC solution and every analysis finds the running bias (bias
    bench: t_start_us 0.080 / 0.188 / 0.069, i_bias_ua 20.2 / 14.9 / 28.0,
    pd current unchanged: 0.041 uA at ff_hot); (b) the ota bench uses
    gs_bias and prints no figure unless every OTA draws its current. A
    .nodeset guess (vbp = vdd - 0.85 V) was tried first: at ss_cold it
    steered the operating point into the zero-current state. The gain at
    ff_hot has ~0.15 dB of margin (row: 66 dB): a risk for the drawn OTA.
    The DC sweep is now coarse (200 uV) to find the crossing and fine (5 uV,
    +-200 uV) around it: the open-loop points near the rails needed gmin
    stepping each, and 801 of them took minutes at ss_cold.

20. **The trim bank's gate resistors are res_xhigh_po (a choice against the
    kit's general advice).** res_xhigh_po's model loses its temperature
    coefficient and can give a false operating point of hundreds of volts;
    elsewhere the design uses res_high_po. Here a res_high_po of 1 Mohm
    would be ~1 mm of 0.35 um poly, ~40 fF on the gate node it should
    isolate (four times a unit switch's channel), and a long-channel MOS
    pull-up has the same fault (its own channel). The gate resistors carry
    no DC current, so their temperature coefficient only moves tau (~9 ns,
    useful within a factor of ~2). The false operating point is guarded:
    the rztrim bench prints nothing unless every gate node lies within
    0.1 V of the rails (gate_excursion_v 0 at tt, ss_cold and ff_hot;
    signoff sim rztrim at each corner).

21. **The loop bench failed in a clone whose path had capitals.** The first
    CI run on a clean clone (under /tmp/ci.sMoj) gave no loop figures:
    gs_cal never set ready, and ngspice had looked for
    /tmp/ci.smoj/main/build/gs_cal.vvp. ngspice lowercases the d_cosim
    .model line, and loop.py wrote the absolute path into it (the plain decks
    were unaffected: signoff links their vvp into each run folder). Fix:
    loop.py links build/gs_cal.vvp into its run folder as gs_cal.vvp and the
    deck names ./gs_cal.vvp; a missing vvp stops it with a message
    (tests/test_loop.py covers both; signoff sim loop at tt from a copy under
    /tmp/CapsTest: code 9, 75.1 deg).

## Layout (gs_ota, gs_rztrim)

Entries from drawing the two cells with layout/core.py (`make layout`,
Magic in batch). "extract" means `signoff extract signoff/ota.toml` (or
rztrim.toml); "Magic DRC" means `layout/core.py --drc`, Magic's full rules.

22. **Every resistor of gs_rztrim extracted as res_generic_po.** LVS (extract,
    first cut): res_generic_po 9 in the layout, res_high_po and res_xhigh_po
    0. Magic's kit generators draw the resistors as subcells; written to GDS
    as a hierarchy, those subcells carried no RPM/URPM layer (Magic put only
    slivers of it in the parent), so read back the poly was plain
    res_generic_po. Fix: core.py draws into CELL_h and writes it flattened
    as CELL; the resistors read back as res_high_po_2p85 and
    res_xhigh_po_0p35 with their lengths.

23. **An inverter output of gs_rztrim on vss.** LVS (extract): "port vss also
    has 1 nfet_01v8 source/drain, 1 pfet_01v8 source/drain, 1 res_xhigh_po
    end". Two causes in turn: the metal3 strap that joins the inverters'
    substrate rail to the switch-row rail overlapped the last inverter's
    output strap, and once moved it crossed bit 3's output wire, which runs
    on metal3 too. Fix: that supply strap is on metal4, which nothing else
    in the cell uses.

24. **Magic DRC on gs_rztrim's first cut.** met1.2 between a gate pad and its
    bus (pads 0.29 um tall, bus 0.23: a notch), met1.6 on the single gate
    pad of bit 3, met3.6 at via stacks, via2.4a, li.5 (local interconnect
    over diffusion contacts), and poly.9 (a substrate tap 0.35 um from R0's
    poly, 0.48 needed). Fixes: buses as tall as the pads, minimum-area pads
    in every via stack, li 0.08 um past each contact, the tap started past
    R0. Also the first placement of the switch islands overlapped bit 0 and
    bit 1 (li.3).

25. **Floating metal2 in gs_ota.** The extracted netlist had nets named
    net_21_57_... with capacitance and no device: XM6 and XM7 have two
    tracks of out and vdd each, and the row drawer kept only the last track
    of a net, so the first got no vias. Fix: a row keeps every track, and
    each strip joins every track of its net.

26. **The drawn OTA lost 4 dB of open-loop gain at ff_hot.** ota_dc bench
    (then on a res_high_po-fed bias), ff_hot: 61.6 dB extracted against
    65.6 dB on the schematic. Not parasitics: the schematic with each
    device split into the drawn fingers read the same 61.7 dB. The kit's
    models give a narrow finger less gain than one wide device; one device
    at a time (ngspice on that bench, ff_hot): pair 4 x 5 um -2.2 dB,
    mirror 4 x 2 um -0.7, XM7 20 x 6 um -0.65, XM6 14 x 5 um -0.5; with
    10 um pair fingers, 8.75 um XM6 fingers and 30 um XM7 fingers nothing
    or ~0.15 dB. Fix: the pair and the mirror are A B B A with two fingers a
    device (10 um and 4 um) and dummy islands at the ends, XM6 8 x 8.75 um,
    XM7 10 x 12 um. Left: 65.48 dB at ff_hot on the drawn cell against
    66.15 dB on its schematic (signoff run signoff/ota.toml; row 66 dB):
    the mirror's 4 um fingers and XM7's 12 um fingers cost the rest, and
    the OTA's current rises 3.5% (XM7's fingers against XM5's). The row is
    pending: the OTA needs margin in its sizes; a schematic written finger
    by finger, as drawn, would show it.

27. **n-well of the input pair without a tap in reach (Magic DRC LU.3).** The
    pair's well had one tap, at its left end, 16 um from the right-hand
    p-diffusion (15 um allowed). Fix: a tap at each end, both on tail.

28. **The ota_dc bench's first bias ran the OTA 10% hot at ff_hot.** A vbp
    diode (pfet W 5 L 1) fed by a res_high_po from vbp to vss, sized for
    10 uA at tt, ran 14.7 uA at ff_hot (res low, VSG lower, vdd 1.9 V), and
    the schematic OTA read 65.6 dB there where the stage's ota bench reads
    66.15 dB (signoff sim signoff/ota.toml ota_dc --corner ff_hot
    --schematic). Fix: the bench biases the OTA with gs_bias's constant-gm
    core (four transistors and its res_high_po_1p41), written in the deck,
    so the block alone sits at the stage's operating point: 66.15 dB on the
    schematic at ff_hot, the stage's figure.

## From the benches of the first cut's review (F2, F4, F5, F7)

29. **Output offset +16.3 mV at tt (F5).** The wake bench's new offset_mv
    (the mean of out - (vref + 2 (vin - vref)) at its two gain levels):
    +16.25 / +12.45 / +16.37 mV at tt / ss_cold / ff_hot (signoff sim wake,
    schematic, commit 23877fc). Traced at tt in scratch copies of the
    project, one change at a time: with the phi1e reset switch (Xrst) replaced
    by an ideal switch, -0.04 mV; with the seven bottom-plate switches ideal
    as well, -0.04 mV again (their charge lands on plates that phi2 then
    drives to vref). So the reset switch's charge is all of it. Of the
    -0.04 mV left: the OTA's own offset, stored by the reset, reaches out
    once and is -0.58 mV at tt (mstop bench, out_v - vref at its DC
    operating point); finite gain moves the two levels apart (gain_err_pct
    0.04 %) and their mean by about -0.06 mV (75.8 dB, f 0.32, computed);
    the remaining ~+0.6 mV was not traced further. Cause: gs_tgate opens its PMOS (gate from the NAND) one gate
    delay before its NMOS (gate after the inverter), so the NMOS opens alone
    and leaves its channel charge, about 8 fC, mostly on x (Cf turns 8 fC into
    16 mV). Fix in stage/gs_stage.spice's switch section (after Xrst): XMrd,
    an nfet_01v8_lvt with drain and source on x, whose gate rises three
    gs_inv delays after phi1e falls, after Xrst's NMOS has opened, and takes
    the charge back. Its width from three wake runs at tt: W = 4 / 5 / 6 um:
    +3.84 / +0.78 / -2.59 mV (x takes more than half of the switch's charge,
    so less than half of Xrst's 12 um). With W = 5: +0.78 / +1.21 / -4.24 mV
    at tt / ss_cold / ff_hot. The other wake figures at tt: code 9 -> 8,
    err_pct 0.001 -> 0.005 %, t_settle_ns 53.7 -> 56.4, gain_err_pct
    0.040 -> 0.042 %, i_active_ua 279.3 -> 279.5, t_wake_us 8.469 -> 8.471;
    loop bench at tt 75.1 deg (code 9) -> 74.6 deg (code 8); pd bench at
    ff_hot 0.041 uA (the three added inverters leak nothing that shows).

30. **The calibrated code moves with out's DC level (open).** At ff_hot the
    wake's code was 9 with the +16.4 mV offset, 7 with an ideal reset switch
    (offset -0.03 mV), and 5 with the dummy (-4.2 mV, loop bench 71.7 deg at
    code 5); at tt 9 -> 8, at ss_cold 0 -> 0 (wake runs as in note 29). A
    level shift of a few mV should cancel between h and t, which the
    comparator compares; that it moves the search by ~1 code per 4 mV at
    ff_hot says that the decisions there are marginal (design review F1: the
    response at the strobe hardly changes with the code). Not traced
    further; the phase margin stays inside its row.

31. **mstop bench: no figures in its first runs.** (a) The n1 level taken
    from the first op was out of sight after the second op (a new plot), and
    `ac lin 1` gives scalars, which do not take an index [0]: kept as
    variables, no index. (b) At tt the stage's DC point needs true gmin
    stepping after dynamic gmin stepping fails, and ngspice says "Warning:
    Dynamic gmin stepping failed"; the script took "failed" for an error
    (as benches/loop.py's filter still does). Its filter now takes ngspice's
    error lines only; the values are checked in any case (the stage must draw
    100 uA, every value must be there and finite).

32. **At every crossing the search ends on code 0 (open, no row missed).**
    make crossings (doc/crossings.md, commit 50afde3, schematic): the wake
    and the loop bench both calibrate to code 0 at x_ss_hot, x_ff_lowv,
    x_ss_rclo and x_ff_rchi, where the MST Rz lies at codes 8.9 / 9.5 / 5.5 /
    11.6 of the span (make mst, doc/mst.md). Every row still holds there
    (phase margin 70.1-73.7 deg, settling error <= 0.0032 %, 41.8-69.5 ns),
    two thinly: dc_gain 66.08 dB at x_ff_lowv (row: 66) and stability
    45.56 deg at x_ss_rclo (row: 45, the phi1 loop at code 15). With ss_cold
    (note 18) the search is on its rail at five of the seven corners, so it
    reads the span's end, not the optimum: the decision, not the span (the
    span holds the MST point with two codes spare everywhere), is what the
    first cut's review F1 and F2 ask to mend.

## The code does not set the settling (design review F1): open

33. **The 0.5 V step settles alike at every trim code (open; rows
    settle_fast and the sweep's gate missed).** make sweep on the committed
    circuits (gs_ota and gs_rztrim extracted, the rest schematic; doc/sweep.md,
    the run it names): at tt every fixed code settles in 70.4-72.8 ns while
    the first overshoot falls from 4.3 % (code 0) to 0.7 % (code 15) of the
    step; the slowest code takes 1.03x the fastest (gate: at least 1.3x), and
    the fastest is code 15, the span's end (gate: codes 2-13). At ss_cold
    69.2-72.0 ns (1.04x, fastest code 7), at ff_hot 69.4-71.2 ns (1.02x,
    fastest code 7), the overshoot 4.9-1.6 % and 3.5-0.6 %: the odd and even
    codes differ more than the ends of the span do. What sets it
    is what the first cut's review traced: the bias tail on vbp after the
    output's rise, and an overshoot after the slew that no code in the span
    damps. The wake bench at tt (schematic, 8ddc1f0) took 56.4 ns at its
    calibrated code 8; the row settle_fast asks for 40 ns.
    A candidate mend was tried in scratch copies only (not in the product,
    neither drawn nor calibrated by the wake bench): XM7's gate taken off
    vbp and coupled to n1 by a capacitor (2 pF), with a 100 kohm resistor from
    vbp holding its DC level, so that the second-stage load follows n1 above
    ~1 MHz (push-pull: the rise no longer kicks vbp, and the output slews on
    both devices), Cc 0.30 -> 0.39 pF and the trim span moved. In the sweep
    deck at fixed codes (schematic, ideal R and C for the two new parts): the
    fastest code 5 at 25.1 / 29.9 / 21.0 ns at tt / ss_cold / ff_hot, the
    slowest code 1.58 / 1.56 / 1.57 times as long, but code 4 at 38.1 ns
    beside code 5 at 25.1 ns (tt): the first peak crosses the 0.1 % band
    between them, so a search that ends one code low loses 50 %. Its kit
    devices (a res_high_po of ~100 um, a 31 um MIM), its wake runs, the
    strobe reset for its crossing instant, and its layout are not done. It is
    the first recorded attempt at the row settle_fast (before: 56.4 ns at tt,
    wake bench; after: 25.1 ns at code 5 in the sweep deck, not calibrated).
    A second version, with the two new parts as kit devices (a res_high_po
    from a local copy of vbp to XM7's gate, a 2 pF MIM to n1), Cc 0.45 pF, a
    60 uA tail, the input pair at L = 1.2 and a trim bank of 124 ohm units
    with no fixed resistor (strobe lr 125), was run through make sweep on the
    schematic outside the product: the fastest code 6 / 7 / 5 at 24.0 / 28.4
    / 19.7 ns at tt / ss_cold / ff_hot, at a phi2-loop phase margin of 75.0 /
    76.9 / 73.5 deg; the slowest code (0) 1.56 / 1.53 / 1.56 times as long;
    DC gain 73.8 / 76.6 / 67.2 dB (ff_hot: 1.2 dB above the row, short of
    the 3 dB margin); least phase margin over codes and loops 52.5 / 56.5 /
    49.7 deg. Its wake runs (the calibrated code against the fastest), its
    start-up on the stage's load and its layout were not done in time; it is
    the second recorded attempt, and it is not in the product. Its OTA, as
    run (the first cut's XM6 and XMPD unchanged):
        XM5 tail vbp vdd vdd pfet_01v8 W=34.5 L=1
        XM1/XM2 nm inn tail / n1 inp tail, pfet_01v8_lvt W=24 L=1.2
        XM3/XM4 nfet_01v8 W=10 L=1
        XM7 out g7 vdd vdd pfet_01v8 W=120 L=1
        XM8 p8 p8 vdd vdd pfet_01v8 W=5 L=1;  XN8 p8 vbn vss vss nfet_01v8 W=2 L=1
        XRF p8 g7 res_high_po_0p35 l=60;  XCB g7 n1 cap_mim_m3_1 31.47 x 31.47
        XCC cz out cap_mim_m3_1 14.847 x 14.847
    its trim bank 15 units of res_high_po_5p73 l=0.9 (no R0), its strobe
    lr = 125.

## The mend of F1 in the product (sweep bench)

"sweep" means `signoff sim signoff/stage.toml sweep --corner C` (benches/sweep.py:
the stage at each fixed code 0-15, the wake bench's 0.5 V step, phases and
load, started from the operating point; no calibration). "Scratch" runs are
the same deck on copies of the cells outside the project, some with an
ideal part that the product never uses; they are named as such.

34. **The code did not set the step's settling (first cut, commit 3e853da).**
    sweep: 52.8-56.2 ns over the 16 codes at tt, 49.4-57.6 at ss_cold,
    52.3-54.5 at ff_hot (slowest / fastest 1.06 / 1.17 / 1.04); first
    overshoot 5.1 % (code 0) to 1.2 % (code 15) at tt. Two causes:
    - the output's rise kicked vbp by ~4 mV through XM7's gate-drain
      overlap (120 um); vbp (~1.2 pF of gate) recovered through the bias's
      5 um diode with tau ~25-30 ns, and out followed it (+0.8 mV at 40 ns).
      A scratch run with an ideal buffer on vbp took code 15 from 53.0 to
      28.2 ns;
    - with that gone the whole span was underdamped for the large step, and
      the large step needed more damping than the small one (below).
35. **A cascode on XM7 shielded vbp but left the runs noisy (scratch).**
    A pfet cascode between XM7 and out (gate from an ideal source) cut the
    kick to 0.3 mV and code 15 to 30.1 ns, but the 50 mV step's final value
    then moved by up to 1 mV from one period to the next at 0.2 ns steps
    (consistent only at 0.05 ns): not kept, since the wake bench runs at 0.2
    ns. XM7's gate on its own node g7, fed through 100-300 kohm and held by
    1-5 pF to vdd, gave the ideal buffer's figures (code 15: 28.2-30.2 ns)
    with every period alike.
36. **The large step needs more damping than the small one.** With ideal Rz
    (scratch, Cc 0.45 pF): a 0.15 V step settles fastest at Rz ~0.35-0.4
    kohm at both tt and ss_cold (loop phase margin ~74.3 / 75.0 deg); the
    0.5 V step at ~0.75 kohm at tt (~75.9 deg) and ~1.05 kohm at ss_cold
    (~78.0 deg). x jumps 0.16 V at the step, and the input pair (gm/ID ~8 at
    tt, ~12 at ss_cold) is out of its linear range for ~10-15 ns. Tried,
    each a scratch sweep: 20 % more second-stage current (the fastest code's
    margin unchanged), a narrower pair with more tail current (-1 deg at
    ss_cold, but the pair's VSG leaves the tail 0.14 V at ss_cold), larger
    Cc (Rz and the margin at the fastest code fall together), and XM7's
    gate coupled to n1 (class AB: XM7 follows n1 through 1-3 pF): the last
    moved the large step's fastest code 1.3-1.5 deg lower at tt. Kept:
    class AB with 2 pF, Cc 0.45 pF, tail 60 uA.
37. **Start-up: g7's 2.5 pF loaded the bias.** With XRF fed from vbp, vbp
    took ~4 us to settle after pd fell at ss_cold, and XM7's current
    reached 1 % of its final value 4.6 / 6.3 / 3.5 us after pd fell at tt /
    ss_cold / ff_hot (scratch start-up runs: gs_bias and gs_ota as a
    follower; the bias bench, whose load is not gs_ota, still read 0.19 us).
    Fix: a local copy of vbp (XN8 from vbn, XM8 as the vbp diode) feeds
    XRF (60 kohm): 1.9 / 2.4 / 1.5 us. A pd pull-up on p8 (XPU) followed:
    without it p8 was left to XM8's leakage in pd, and the loop bench's
    operating point needed gmin stepping, which loop.py reads as a failure.
38. **The trim bank's first peak rose at codes 4 and 8 (scratch sweeps).**
    With bit 0's eight switches next to n1 the 0.5 V step's first peak went
    0.100 -> 0.148 % (codes 3 -> 4) and 0.028 -> 0.090 % (7 -> 8) at tt:
    the closed switches' channel capacitance, which toggles with the count
    of closed unit switches (13 at code 4, 3 at code 3), not with Rz. Dummy
    switches that hold that count constant made it monotonic but cost ~1
    deg at the fastest code; the gate resistors removed gave half the
    effect and a phase margin that fell at codes 4, 8 and 12. Kept: the bank
    in the other order (bit 3 at n1, bit 0 at cz), monotonic at every
    corner, and no fixed resistor (the fastest code's Rz, ~1 kohm, is near
    the switches' 0.48 kohm floor), 124-ohm units for ~0.3 deg a code.
39. **DC gain (F3: 69 dB at ff_hot) not reached.** The first stage's gain at
    ff_hot is 21 V/V (the lvt pair's gm/gds ~27 there). A pair cascode
    (pfet_01v8 gate at vss) gave ~72 dB at ff_hot, but left the pair at 0.26 V
    (in its linear region) and the reset loop and ff_hot's fastest code far
    apart (scratch sweeps: the fastest code at tt / ss_cold / ff_hot moved
    to 3 / 7 / 0); a pair of L=2 put its own pole near the reset loop's
    crossover (reset-loop margin 26-35 deg); L=1.5 gave 68.3 dB at ff_hot,
    and with XM6 at L=1.5 as well 69.4 dB but 44 deg in the reset loop at
    code 0 (row 45); XM7 at L=2 made every code overshoot 5-8 %. Kept: pair L=1.2 (+1 dB): 67.2 dB
    at ff_hot, 67.3 at ff, 1.7 V, 85 C (ota bench; row 66 dB).
40. **Note 33's second version in the product (commits 5c5c22a, 088d357, 68d932f, with the start-up fixes of note 37): the
    calibration does not find the fastest code at ss_cold and ff_hot.**
    sweep (make sweep, doc/sweep.md): fastest code 7 / 8 / 7 at tt /
    ss_cold / ff_hot, 25.0 / 29.5 / 20.9 ns, slowest / fastest 1.53 / 1.51 /
    1.52, phi2-loop margin there 75.1 / 77.0 / 74.0 deg (ota bench). Wake
    with gs_strobe lr 125 (lr 70 gave code 0 at every corner): code 7 / 0 /
    11, t_settle 25.0 / 44.5 / 24.5 ns. At tt the calibrated code is the
    fastest; at ss_cold and ff_hot the search runs 7-8 codes low and 4 codes
    high. Cause: near the fastest code the 0.3 V calibration step's first
    peak is 0.1-0.4 mV (0.03-0.13 %) and out at the strobe moves only
    ~0.1-0.2 mV a code (sweep deck with a 0.3 V step), while the decision
    path (track-switch lag, hold and track injection on different edges)
    errs by ~1 mV one way at ss_cold and the other at ff_hot: at ss_cold the
    search read undershoot where out was 1.0 mV above its final value.
    Hold and track switches of 2/4 um (scratch of the stage) moved every
    corner 4-6 codes up (codes 11 / 6 / 15) and kept the spread. The
    specification's decision error (~1 % of the step) needs a first peak of
    that order at the code the search is to find; an MST response's first
    peak is 0.1 % by definition.

## Layout of the mended cells (gs_ota, gs_rztrim redrawn)

"extract" and "Magic DRC" as in the layout notes above (22-28).

41. **XCB's plates swapped in LVS.** extract: "port n1 lacks 1
    cap_mim_m3_1 bottom plate and also has 1 cap_mim_m3_1 top plate;
    unmatched nets ... g7 (1 cap_mim_m3_1 bottom plate ...) against g7 (1
    cap_mim_m3_1 top plate ...)". Cause: the netlist read `XCB g7 n1`, and
    the kit's MIM takes its top plate (metal4) first, while its own comment,
    and the drawing, put the bottom plate (metal3, ~18 fF to the substrate)
    on g7, the node with no signal of its own. Fix: `XCB n1 g7`; the model
    is one capacitor between its two terminals, so the circuit is the same.
    On the way: the kit's Magic generator limits a cap_mim_m3_1 to 30 x 30
    um (a 31.47 um request came out 30 um, silently), and it draws a metal4
    strip over the bottom plate along one edge, which would have shorted
    n1's metal4 leaving XCB for XM6. core.py paints both MIMs itself in the
    generator's geometry (capm, its contact area, the metal3 plate 0.2 um
    around, metal4 over the contacts); a scratch extraction of one 31.47 um
    capacitor each way gave the same device, and 84.4 against 86.8 fF
    between the plates' edges.
42. **A source of gs_ota reached vdd only through its n-well.** signoff's
    lvs: "the device at (58.995, 15.71) reaches the rest of its net only
    through the well or substrate" (XPU), though netgen matched. Cause: the
    metal2 line of the small PMOS's sources (XM8, XPU, XIP and their n-well
    tap) rose to the top rail 0.35 um past the rail's end, which stopped at
    XM7's n-well tap, so that net met vdd only through the well's taps.
    Fix: the metal1 rail runs on over the riser.

## The calibration's decision path (hold and track caps)

"scan" runs are scratch decks outside the project (not product code): the
stage in its calibration configuration at one fixed code, a hold period then
a compare period, reading t - h just before the comparator fires and out at
the strobe against that compare period's own final value; the gap between
the two is the decision error. "wake" is `signoff sim signoff/stage.toml
wake --schematic` at the commit named.

43. **The search missed the fastest code by 8 codes low at ss_cold and 4
    high at ff_hot (note 40), from a decision error of -1.4 / +0.25 / +1.25
    mV at ss_cold / tt / ff_hot** (wake at 68d932f with t, h and out
    written out: at ss_cold the trials at codes 4, 2 and 1 read undershoot
    while out at the strobe stood 0.46-0.84 mV above its final value).
    Against it, out at the strobe moves only 0.15-0.25 mV a code near the
    fastest code (0.3 V step, 124-ohm units). Three parts, each seen in the
    waveforms:
    - Ct lagged out at ss_cold: with out at 0.9 V on a 1.7 V supply at -40 C
      both halves of the 1/2 um track switch are near their thresholds, and
      t followed out with a time constant of ~5 ns, 1.8 mV behind at the
      strobe (0.2-0.5 mV at tt and ff_hot);
    - the hold period's output settled 0.3-1.0 mV away from the compare
      period's at the same code: in the hold period's phi1 neither Ch nor
      its dummy was on out (Ch joined only in phi2e), so when phi1e opened
      the reset switch its charge divided between x and a lighter out;
    - the two switches' charge: +0.7 / +1.8 / -0.45 mV on h (tt / ff_hot /
      ss_cold), +0.9 / +2.6 / ~0 mV on t.
    Scans at codes 4-10 (errors at tt / ss_cold / ff_hot): as committed
    -0.3 / -1.4 / +0.3 mV; phi2e buffered like stbb, -0.3 / -1.4 / +0.1;
    4/8 um switches, +2.4 / +0.2 / -0.4 (the charge then dominates and
    changes sign with the corner; 8/16 um not better); Ch on out through
    phi1 and phi2e (hph = phi1 OR phi2e), 1/2 um, -0.3 / -1.6 / +0.5;
    the same with 2/4 um switches, +0.75 / +0.4 / +0.5 mV: one sign at all
    three corners, a spread of ~0.35 mV (about two codes). Kept: the last
    (stage/gs_stage.spice). Wake (schematic, this change, lr 125): codes
    6 / 5 / 5, t_settle 24.8 / 27.9 / 19.9 ns at tt / ss_cold / ff_hot (was
    7 / 0 / 11, 25.0 / 44.5 / 24.5 ns); with the strobe at lr 136 (a
    scratch copy), codes 6 / 6 / 7, 24.8 / 28.8 / 21.5 ns.
44. **On the drawn cells the search landed one to two codes lower, on the
    cliff.** wake (signoff sim wake, gs_ota and gs_rztrim extracted,
    commit 9bba8d0, strobe lr 125): codes 4 / 3 / 3 at tt / ss_cold /
    ff_hot, t_settle 34.8 / 39.4 / 28.0 ns, where make sweep on the same
    cells (doc/sweep.md) gives the fastest code 5 at all three corners
    (25.5 / 29.2 / 22.1 ns) and code 4 at 35.2 / 39.8 / 28.5 ns: one code
    below the fastest, the first peak (0.11-0.13 %) leaves the 0.1 % band.
    On the schematic the same circuit had landed on 6 / 5 / 5. Fix: a later
    strobe. Wake decks of that run with only lr changed (scratch copies):
    lr 131 -> codes 5 / 4 / 4; 137 -> 6 / 5 / 4; 143 -> 6 / 6 / 5, t_settle
    26.4 / 30.3 / 21.9 ns, err_pct 0.014 / 0.013 / 0.007 %. Kept: lr 143
    (about one code per 6 um). The decision's own error (note 43, ~0.35 mV
    across the corners) is about two codes, and the comparator's offset
    (1.1 mV sigma, gs_comp) about five: the mismatch samples land where
    their offset puts them (doc/mismatch.md).
45. **Two chained stages at ff_hot: stage 1 one code below the stage
    alone (open, no row missed).** wake2 (signoff sim wake2 --corner
    ff_hot, gs_ota and gs_rztrim extracted, commit 68c0764, lr 143): stage 1
    code 4, stage 2 code 7, err1_pct 0.0164 % (row chain_settle: 0.1 %),
    t_settle1 29.3 ns; the stage alone lands on code 5 and settles in 21.9
    ns (wake, note 44), and code 4 is the first below the fastest, where the
    first peak leaves the band. On the first cut the gap was 6 codes (codes
    3 and 9, a0721a1), and at lr 125 on the mended circuit it was 3 (stage 1
    code 2 against 5 alone; stage 2 code 4). While both calibrate, stage 1's
    load is stage 2's 2 Cu input dummy (XsD1, XCd) in place of its Cs, and
    stage 2's reset opens at stage 1's phi2e; what moves stage 1's decision
    by one code was not traced (the decision's own spread across corners is
    about two codes, note 43).
46. **Under mismatch the search lands anywhere in the span, and code 15 left
    the phase-margin row.** make mismatch at tt (30 fixed-seed samples of
    wake and loop, gs_ota and gs_rztrim extracted, commit a87c9dc, 124-ohm
    units, lr 143; run stopped before ss_cold): the calibrated codes spread
    over 0-15 (loop bench: 2, 5, 8, 4, 5, 6, 10, 15, 4, 15, ... for samples
    1-10), and the loop's phase margin read 73.7-79.6 deg, above the row's
    78 deg in samples 8, 10 and 26 (codes 15, 15, 13); CI's eight samples
    are samples 1-8, so the row phase_margin_mismatch failed there. Every
    sample still settled in the phase (settle_mismatch 0.0076-0.0208 %;
    wake t_settle 24.7-40.3 ns). Two causes: the decision's per-code
    signal (0.15-0.25 mV, note 43) is small beside gs_comp's offset (1.1
    mV sigma), so each sample's offset picks its own code; and the span's
    top (15 Ru = 1.86 kohm) sat at ~79 deg in the loop bench, whose margin
    reads ~1 deg above the ota bench's at the same code. Fix: the top
    brought down, since any code can be chosen: each unit two 1.8 um
    res_high_po_5p73 in parallel, ~88 ohm (the kit's least L, 0.5 um, gives
    ~101 ohm alone): rztrim bench (schematic) 0.43 .. 1.31 kohm at tt,
    steps 58 ohm, ratio 1.006 / 1.019 / 1.003 at tt / ss_cold / ff_hot.
47. **The strobe set again for the bank of 88-ohm units.** With the new
    units the search at lr 143 landed on codes 12 / 13 / 11 at tt / ss_cold
    / ff_hot (wake, extracted, commit 6080469), three codes above the
    fastest; wake decks of that run with only lr changed (scratch copies):
    lr 128 -> codes 10 / 9 / 8, t_settle 25.4 / 39.3 / 29.0 ns (ss_cold and
    ff_hot one code below the fastest, on the cliff); lr 134 -> 11 / 11 / 9,
    26.0 / 29.0 / 21.3 ns. make sweep on the same cells (doc/sweep.md,
    commit 256cd22): fastest codes 10 / 11 / 9 at 25.3 / 29.0 / 21.5 ns,
    slowest / fastest 1.57 / 1.57 / 1.55, phi2-loop margin there 74.5 /
    75.7 / 73.5 deg. Kept: lr 134 (a code is ~4 um of lr now). Loop bench
    with 8 mismatch samples at tt (signoff sim loop --samples 8, commit
    256cd22): codes 0-15, margin 72.6-76.5 deg (row 62-78: met; it was
    73.7-79.6 deg with 124-ohm units, note 46).

48. **Two chained stages on the bank of 88-ohm units (open).** lr 134
    (CI of 256cd22, wake2 at
    every corner): stage 1 codes 9 / 9 / 7 against the stage alone's 11 /
    11 / 9 at tt / ss_cold / ff_hot, t_settle1 33.8 / 39.1 / 27.8 ns, one
    code below each corner's fastest (doc/sweep.md); stage 2 codes 12 / 11
    / 11. Still not traced.

49. **At ss_cold three of 30 mismatch samples leave the phase-margin row
    (open; outside CI, whose mismatch samples are at tt).** make mismatch on
    the committed circuits (doc/mismatch.md): at tt every sample is met
    (loop margin 72.0-77.2 deg, settle error 0.0098-0.0206 %); at ss_cold
    the margin reads 72.6-78.5 deg, above 78 in three samples whose search
    ended at the span's top, and the settle error 0.0114-0.024 % (met),
    t_settle 26.8-49.0 ns. The span's top at ss_cold sits ~1 deg above tt's
    (the loop bench's nominal margin is 77.1 deg at code 12 there), and the
    comparator's offset carries a sample to any code (note 46). Not mended:
    the top would come down again only with the optimum (code 11 at
    ss_cold) nearer the top, or with a decision that resolves the code
    under mismatch; listed in signoff/pending (mismatch-ss-cold).

## The calibration logic: its bench, reset test and flow

50. **The stage model's bias started at once on a second wake.** Logic
    bench (benches/logic.py at tt, rtl/gs_stage_model.sv as committed at
    5851374, copied into a scratch tree): the first calibration
    saw bias_ok 1.500 us after pd fell, the second 0.000 us. Cause: the
    model checks its bias timer every 0.05 ns (`always #(DT)`) against the
    time of pd's last fall, which `always @(pd)` writes; when pd falls on
    that grid, the timer can read the previous fall's time first and raise
    bias_ok at once. The bench moved pd on x.3 ns, on the grid. Fix in the
    bench: pd moves 0.33 ns past a whole ns, off the grid, and every
    calibration checks that bias_ok rose t_bias_us (from the parameter file,
    +50 ns) after pd fell, so a model that starts its bias early fails the
    bench instead of voiding the late-bias cases (with pd on the grid the
    check reads "bias_ok rose 0.0000 us after pd fell"). The model's own
    race is still there at 7cd848d.
51. **Icarus 13 does not pass a string parameter on.** `gs_stage_model
    #(.PARAMS(PARAMS))` inside the bench stopped elaboration ("Unable to
    bind variable PARAMS"); a literal string elaborates. Fix: the parameter
    file reaches logic_tb.sv as a macro, iverilog -DGS_PARAMS='"FILE"'.
52. **A fixed strobe judges only a bounded damping span.** The first
    parameter files (damping 0.45-0.975 and 0.75-1.05 with the natural
    frequency falling, strobe half-way between two codes' crossings; a
    scratch stand-in of the model's interface, never committed) ended
    calibration on code 0 against a fastest code 14, and on code 9 against
    0. Causes: the least damped codes had rung back below their final value
    by the strobe, so the decisions were not one-sided and the search's
    first trial (code 8) read undershoot; and below damping 0.91 the
    settling time jumps with whichever ringing exit falls inside the band
    (0.76 settled in 64 ns, 0.85 in 70 ns, at 20 MHz), so "every code
    rings" has no clean fastest code. Fix: tools/logic_params.py checks each
    file on the two-pole responses before writing it (one-sided decisions,
    the search's code within one of the fastest), the strobe a quarter of
    the way from the fastest code's crossing to the next code's, spans of
    0.675-0.96 up to 1.00-2.00, and the ringing case limited to 0.80-0.915
    (only code 15 reaches 0.9104).
53. **The gate netlist's reset test read unknowns 1 ns after pd.** Reset
    test on gs_cal mapped to sky130_fd_sc_hd by yosys, the kit's cell models
    with unit delays: nine outputs unknown "1 ns after pd rose", and reset
    values missing there. Cause: pd reaches the flops' RESET_B through an
    inverter, two unit delays; the RTL's 1 ns check instant is too early.
    Fix: the gate run checks 5 ns after each edge (AFTER_NS), and dec is a
    random bit outside the compare periods (the RTL run keeps x there:
    gates pass an x on a deselected input pessimistically). The first map
    also used three lpflow_isobufsrc cells, which the flow's platform does
    not use: abc now leaves lpflow cells out.
54. **The flow's first slack read zero, and its antenna report is empty
    when clean.** flow/sta.tcl printed sta::worst_slack_cmd, which returns
    seconds (6.7e-9 printed as 0.0000 ns); drt_antennas.log is written only
    with violations in it. Fix: report_worst_slack's "worst slack max/min"
    lines are read, and the antenna count from the route log's last check
    ("Found N net violations", "Found N pin violations"); a report without
    them fails the bench.
55. **The flow padded gs_cal with 34 delay cells.** Flow bench at 57883cb
    (signoff sim flow): 0 violations, slack_slow_ns 1.372, slack_fast_ns
    0.137, but 6_final.v held 34 dlygate4sd3 cells and the design 1335 um^2
    (55 % of the core). Cause: flow/constraint.sdc set 0.5 ns of clock
    uncertainty for hold as well as setup, and the outputs' hold at 0 ns,
    so hold repair padded register-to-register paths and every output by
    about 0.5 ns. Neither holds: after the tree is built its skew is in the
    propagated clock, and the stage last uses the outputs' old values at
    phi2e's fall, 5 ns before phi2's. Fix: hold uncertainty 0.05 ns (jitter),
    the outputs' hold 4 ns; at 6ac20c4 no delay cell is left, 995 um^2,
    slack_slow_ns 0.600, slack_fast_ns 0.154 (hold state[2] to state[1]).

## The datasheet's benches (psrr, noise, slew, wakewave)

"datasheet.py BENCH" means `signoff sim signoff/stage.toml BENCH --corner C
--samples 0` (benches/datasheet.py), gs_ota and gs_rztrim extracted, the
rest schematic.

56. **Out's slew rate is below the OTA's 100 V/us budget in the
    architecture's block table (no row).** slew (code 5, the mean slope from
    20 % to 80 % of the 0.5 V step): 40.2 / 41.6 V/us rising / falling at
    tt, 33.5 / 35.2 at ss_cold, 47.6 / 49.8 at ff_hot (make datasheet at
    7980b52). Cause:
    what the bench reads is mostly the closed loop's linear response, not a
    slewing limit. The phi2 loop crosses at 22.7 MHz at tt (ota bench,
    ugf_mhz), so tau = 7.0 ns, and a one-pole response to 0.5 V rises from
    20 % to 80 % at 0.3 V / (1.39 tau) = 30.9 V/us. The stage reads 30 %
    more than that: its slewing shows only in the first ~10 ns (note 36).
    The first stage's own limit, tail 59 uA over Cc 0.45 pF, is ~130 V/us.
    No change: no row asks for slew, and settle_100ns and settle_fast hold at
    tt (25.5 ns at code 5, sweep). Not built: a bench of the OTA's own slew
    limit, with a step large enough to slew across the whole edge.
57. **The wakewave bench's first run at tt failed on the wake's searched
    measure.** datasheet.py wakewave: "ngspice reported: meas tran thi ...
    failed!". The upper band edge is crossed only when the step overshoots
    beyond 0.1 %, so wake.sp's thi measure is expected to fail (it is in the
    wake bench's may_fail). ngspice 45 reports a failed measure on two
    lines: "Error: measure  thi  when(WHEN) : out of interval" and
    " meas tran thi when ... failed!". The bench's first pattern matched
    only the first. Fix: one pattern for both, with both lines in
    tests/test_datasheet.py. A failed measure of any other name still voids
    the run.

## The real-number model (model bench)

"model" means `signoff sim signoff/stage.toml model --corner C --samples 0`
(benches/model.py). "Scratch" runs are the model bench's own functions and
decks run by hand at tt on the schematic cells (gs_ota and gs_rztrim not
extracted), outside signoff; they are named as such.

58. **The OTA deck stepped from its DC point settled faster than the stage
    (scratch, code 11).** The first OTA deck held gs_ota and gs_rztrim in a
    static phi2 network (Cs's plates on a step source, no reset switch) and
    stepped out from its operating point. At code 11 its 0.5 V step was
    0.068 % below its final value 28 ns after the step, where the stage
    (sweep deck, same code) was 0.198 % below; the decay from 20 to 30 ns
    had a time constant of 2.7 ns against the stage's 3.5 ns, and the
    model fitted from it settled in 26.6 ns where the stage took 30.2 ns
    (12 %). Stepping the same network every 400 ns (the step held 150 ns)
    gave 0.134 % at 28 ns from its second step on: the response depends on
    the phases' history, which a step from DC does not have (which node
    carries it was not traced; g7, coupled to n1 by XCB and fed through
    XRF, is one candidate). One gs_bias for all the deck's networks was not the
    cause: a bias each moved the fits by under 0.3 %. Fix: the deck is
    clocked as the stage (its vin, ref and reset switches, the reset's
    dummy, the next stage's switched 1 pF) for two periods, and the second
    is read. Scratch at code 6 after it: model 26.9 ns, stage 24.8 ns
    (8.6 %); the model's fastest code 5 and its calibrated code 6, where
    make sweep on the drawn cells gives 5 and the wake 6.
59. **The small step is much less damped than the large ones.** In the
    first (static) deck the 50 mV step's first peak gave zeta 0.56-0.66
    over the codes while the 0.3 V and 0.5 V steps gave 0.82-0.96 (code 5:
    4.7 % against 0.16 % overshoot); a model with one damping per code
    then overshot the 0.5 V step by 4.5 %, and neither a slew clamp on
    out's rate nor a tanh limit on the loop's error (scratch Python
    models) took that below 2 %. In the clocked deck the small step's
    damping is still the lowest (code 11: 0.81 against 0.98 at 0.3 V and
    0.97 at 0.5 V). Fix: the model keeps a damping and natural frequency
    per code at three step heights (50 mV, the calibration step, 0.5 V;
    keys zeta_cN, zeta_cal_cN, zeta_big_cN and their fn), linear in the
    step's height between them.
60. **Late first peaks of the overdamped codes read as slow poles.** With
    first peaks of 0.001 % of the step (codes 12-15, static deck) the peak
    was the circuit's slow tail, not the two-pole peak, and the inverted
    relations gave 28-31 MHz against 43-48 MHz at the codes below (the
    model's code 12 then took 45 ns, the stage's 33.5). Fix: below 0.02 %
    (OS_MIN) the fit takes zeta and fn from the 50 % and 99.9 % times of the
    rise (invert_rise), so that such a step enters the 0.1 % band where the
    circuit's does.
61. **The model read its own output port back as 0 (Icarus 13).** The
    first settle driver gave out = 1.1 V from phi2's first instant: at the
    same time step as phi2's rise, the 50 ps update loop evaluated the new
    phase with the last step's start and height before the block that
    starts the step had run, and the step then began from that value.
    Fix: out is driven from an internal variable, and the phase is
    evaluated only once the step has begun (stepping, cleared when phi2
    falls); tests/test_model_fit.py checks the model against Yang's eq. 9
    at a known damping and frequency.
62. **On the drawn cells the model's cliff lay one code below the
    stage's (model at tt, commit 2a5e76f).** model: the model's fastest
    code 3 (25.3 ns), its calibrated code 4 (26.6 ns, first peak 0.081 %
    of 0.5 V); the stage at code 4 took 35.2 ns (first peak 0.130 %, just
    outside the band): agree_pct 24.5 % (row: 10 %), cal_over_best_pct
    5.0 %. make sweep on the same cells (doc/sweep.md) gives the stage's
    fastest code 5 and code 4 at 35.2 ns: the model was about one code more
    damped than the stage. The deck's own first peak at code 4 was 0.082 %
    of its step. Not the cause: the four networks' shared vref (a 50 ohm
    source each: 0.0825 -> 0.0822 %). The deck gave all of Cs one vin and
    one ref switch, where gs_core gives each half (CsA, CsB) its own and
    carries the open calibration switches on both: with gs_core's
    arrangement (scratch deck at code 4, drawn cells) the first peak became
    0.114 % of its step (0.109 % of 0.5 V), and out before phi2 0.6237 V
    (stage 0.6215 V; 0.6127 V before). Kept: gs_core's arrangement in the
    deck.
63. **The fault's first run had no figure.** model on a scratch copy with
    tests/faults/bias_rs_length.patch (commit 7cd848d's deck): "model.py:
    OTA deck, code 0: slew rates of the wrong sign: -2.98e+07,
    -1.50e+07 V/s" at most codes. At the faulty bias the 0.5 V rise's
    steepest 1 ns slope was smaller than the feedthrough's opposite dip at
    the phase's start, and the slope of the largest magnitude was taken.
    Fix: the steepest slope in the step's own direction (steepest_slope,
    with a test of a slow rise after a fast dip).
64. **The four networks of the OTA deck shared one vref, and the large
    steps' kick on it reached the small one.** model at tt (commit 137b36d's
    deck, scratch copies of its code-0 deck): taking the falling network
    out of the deck moved the 50 mV step's first peak from 6.9 % to 10.9 %
    of its height (the 0.3 and 0.5 V steps' by under 0.2 % of theirs):
    through the one 50 ohm vref, the other networks' steps were part of the
    small step's response. Fix: each network its own vref (0.6 V through
    50 ohm) beside its own bias; with it, the small step's damping over the
    codes is 0.86-0.99 at tt against 0.84-0.96 for the 0.5 V step (model at
    tt, 59e39b2's deck): note 59's small step "much less damped" was mostly
    that kick. The same change made the bench cheaper: three networks a
    code (the falling step in a deck of its own at code 8), the first phi1
    cut to 50 ns, no separate operating point: 3 min 52 s at tt with four
    decks at once, where it took 6 min 15 s.
65. **The model settled 10 ns faster than the stage at ss_cold: the stage
    drifts after the phase.** model at tt, ss_cold, ff_hot (commit 59e39b2's
    parent, per-network vref): agree_pct 6.4 / 25.8 / 2.0 % (row 10 %); at
    ss_cold the model's code 10 took 28.8 ns and the stage's 38.8 ns, first
    peaks 0.098 % against 0.120 % of 0.5 V. The model reproduced its deck's
    peak to 0.0001 %; the deck read its final value at the phase's end, the
    sweep and wake benches after a 2 us phi2. Between the two, out drifts:
    -0.085 mV at ss_cold code 10 (sweep deck of that run: 1.101312 V at the
    phase's end, 1.101227 V after 2 us), with one slow time constant of
    ~0.33 us at ss_cold, two of opposite sign at tt and ff_hot (its node
    not traced; gs_ota's g7, fed through XRF's ~0.3 Mohm onto XCB's 2 pF,
    is the candidate). 0.017 % of the step moves the peak against the band
    by as much. Fix: a tail deck (the 0.5 V and the falling network at code
    8, the second phi2 held 2 us), the tail fitted inside the phase (80-145
    ns after phi2's rise, time constant held in 0.15-1 us), every step
    fitted with it taken out, and the model adding it back
    (rtl/gs_stage_model.sv: tail_rise_per_v, tail_fall_per_v, tail_tau_ns).
    A first fit over 0.08-1.2 us failed at tt and ff_hot ("the tail changes
    sign"): the two components. After: agree_pct 1.1 / 0.14 / 2.6 % (model
    at 975ac9c).
66. **The model's search landed two codes below the stage's (cal_vs_best
    open at ff_hot).** model at 59e39b2 with the tail: the model's codes
    8 / 10 / 7 at tt / ss_cold / ff_hot, its fastest 10 / 11 / 9 (make
    sweep's are 10 / 11 / 9), the stage's wake 11 / 11 / 9; cal_over_best
    33 / 0 / 28 %. Two causes, both seen in a deck of the whole stage at
    code 10 through a hold and a compare period (benches/model_decstage.cir):
    - the model's calibration step came from a network stepped from vin in
      normal operation (the same charge as CsA's 0.6 V fall); the stage's
      own calibration step started 13 mV lower after its reset and crossed
      its final value 2-3 ns sooner (tt: +0.19 mV above it at 28 ns where
      that network was -0.06 mV). Fix: the network C of the OTA deck in the
      stage's calibration configuration (CsA from vref to vss, CsB on vref,
      the vin switches open), from which the calibration step is fitted;
      it still lags the stage's by ~0.5 ns (tt at 25 ns: -0.49 mV against
      -0.17 mV), not traced.
    - the decision path adds its own error: out at the strobe against out
      at the hold period's end reads +0.15 mV at tt where t - h reads
      +0.66 mV (the track switch's charge lifts t by ~0.7 mV as the strobe
      opens it, the hold switch's lifts h by 0.17 mV; at ff_hot h by 1.7
      mV and t by 1.3 mV). Fix: the model's decision offset is the
      comparator's (dec deck) plus this error (fit_dec_err_mv: +0.49 /
      +0.05 / -0.54 mV).
    After (model at 975ac9c): codes 13 / 11 / 5, fastest 10 / 11 / 9,
    cal_over_best 7.3 / 0 / 35.5 % (stretch row 15 %: missed at ff_hot),
    agree_pct 1.1 / 0.14 / 2.6 %. The search reads 0.1-0.25 mV a code near
    its end (note 43); the model's calibration step still differs from the
    stage's by 0.05-0.3 mV there, which is one to two codes. Open
    (signoff/pending: cal-vs-best).
67. **The start-up row on the schematic read 5.81 us at ss_cold (row 5
    us) while the bias had started.** `signoff sim signoff/stage.toml bias
    --corner ss_cold --schematic` (the datasheet's schematic runs): in the
    deck rerun by hand with more nodes saved, every node of the released
    copy stood still from ~5 us, while its supply currents sat 1 % (the
    OTA's) and 11 % (gs_bias's) off their final values, point to point,
    until the other copy's supply ramp ended at 10 us and its breakpoint
    reset the step (moved to 15 us with the ramp): trapezoidal integration's
    ringing of capacitor currents, which a supply current carries. Fix:
    method=gear in benches/bias.sp (and the stage's 2/4 um dummies on out
    where it had 1/2). bias at ss_cold after it: 2.93 us extracted (3.34 us
    before), 2.78 us on the schematic.
68. **Two chained stages: stage 1's calibration reads its step under a
    different load (second review case 1; traced in part, open).** Scratch
    decks outside the project, each benches/model_decstage.cir's deck at
    tt (gs_ota and gs_rztrim extracted, CI e6a7fc1's header and cells)
    with stage 1 at a fixed code through a hold and a compare period, and
    in place of the bench's next-stage load either stage 2 in calibration
    (cal = 1, code 8, its phases swapped, as wake2) or variants of it. At
    code 10, out at the strobe less out at the hold period's end, and t - h
    before gs_comp fires:
    - stage alone (the bench's 1 pF to vref through a 10/20 switch in
      phi2): +0.174 mV, t - h +0.661 mV;
    - stage 2 in calibration (its 1 pF input-load dummy through one 10/20
      switch): -0.032 mV, t - h +0.247 mV; codes 9 and 11 alike (0.4-0.5
      mV lower than alone): two to three codes of the search's signal,
      on the side that ends the search lower, as wake2 shows (9 / 9 / 7
      against 11 / 11 / 9);
    - stage 2 in calibration with its own vref: the same (vref's kick is
      not the cause);
    - stage 2 with its dummy split as Cs is (2 and 6 units, each half
      through its own 10/20 vin switch, reset through its own 4/8): +0.200
      mV (the step at the strobe as alone), t - h +0.386 mV: the hold and
      track switches' charge lands 0.2 and 0.5 mV lower on h and t than
      alone (h - out -0.03 against +0.17 mV; t - out +0.15 against +0.65
      mV), not traced;
    - stage 2 in normal operation (not a configuration the chain runs while
      stage 1 calibrates): +1.34 mV, t - h +2.64 mV.
    The same decks at codes 9-11 alone read t - h +0.76 to +0.51 mV, which
    would carry the stage's search to ~14, where the wake (whose code and
    caps change from trial to trial) lands 11: a fixed-code hold and
    compare pair does not reproduce the wake's own decision either (note
    66's decision deck shares this).
    Attempt, the dummy split as Cs is in stage/gs_stage.spice (a scratch
    change, not committed): wake2 (signoff sim, tt / ss_cold / ff_hot)
    stage 1 codes 10 / 10 / 9 (9 / 9 / 7 before), t_settle1 34.2 / 39.6 /
    27.3 ns (33.8 / 39.1 / 27.8 before); wake unchanged (codes 11 / 11 / 9,
    26.0 / 29.0 / 21.4 ns). The search moved up one to two codes, the
    settling did not: in the chain stage 1 settles ~8 ns slower than alone
    at the same code near the alone's fastest (ff_hot code 9: 27.3 against
    21.4 ns), so the chain's fastest code lies elsewhere. Its running load
    is stage 2's Cs into stage 2's x, held by stage 2's OTA in its reset,
    which neither the dummy nor the benches' next-stage load (1 pF to vref
    through a switch) is: with stage 2 in normal operation stage 1's step
    stood +1.3 mV higher at the strobe (above). The stage alone's fastest
    code is then not the chained stage's; the benches' load model of a
    next stage is the place to mend first, and the calibration would have
    to see that load. Not mended; the change was not kept.
## The counted decisions (gs_cal) and the wake's schedule

69. **The logic bench counted one period too many before ready (counted
    decisions, NB = 10, 3 5 5 5).** benches/logic_tb.sv's whole calibration
    read ready in the same time step as phi2's fall that sets it (before
    gs_cal's nonblocking update), so it waited one more edge: "ready high 29
    periods after pd fell, not 28" in every case. Cause: the bench's read,
    not gs_cal. Fix: ready read 0.5 ns after each fall of phi2; the bench
    now also fails a ready later than NB + ND3 + ND2 + ND1 + ND0 periods.
70. **The reset test failed on the gate netlist: one clock edge 0.7 ns
    after pd rose read the outputs still at their old values.**
    benches/logic.py (the new pd moments of the longer calibration): "RESET
    335.425 us (phi2 rose): ... 1011 1, want 1000 0" on the yosys netlist
    (unit delays), none on the RTL. Cause: the check at a clock edge came
    before the netlist's reset had passed its unit delays from pd to the
    registers (pd moves 0.3 ns past a whole ns, the edges on whole ns).
    Fix: the reset values are checked from AFTER_NS after pd rises on (5 ns
    for the netlist, 1 ns for the RTL, where the check after pd's rise
    already stood); unknown outputs are still checked at every instant.
71. **The chained-wake deck read out1 7 ns after stage 2 samples it.**
    benches/wake2.sp read err1_pct and its final value at 9.5705 and 11.8205
    us, 145 ns after phi2 rose: the fall of the 144 ns phi2e it had before
    phi2e was shortened to 137 ns (its header already said "12 ns before
    phi2 ends"). Fix: with the new schedule, read at phi2e's fall, 12.3635
    and 14.6135 us (138 ns after phi2 rises through 50 %); the settling
    window ends there too.
72. **The flow timed dec as steady 65 ns after phi2 rose, the strobe's
    instant, while gs_comp now fires after phi2e.** flow/constraint.sdc
    still gave dec 10 ns to the registers; since gs_comp is fired by phi2
    AND NOT phi2e, dec settles ~5.5 ns before phi2 falls at the slowest
    crossing (6.45 ns from its trigger, comp bench at x_ss_hot), and the
    counted decisions put an adder and a comparison behind it. Fix: input
    delay 69.5 ns of the 75 ns phase (min 64), and gs_cal forms both
    outcomes of a decision (ones + 1 or not, keep or clear) from its
    registers, dec selecting. `signoff sim signoff/stage.toml flow` at
    ffa1077: setup 1.532 ns slow, 4.131 ns fast; hold 0.747 / 0.204 ns. The
    flow was not run with the old constraint on the counting gs_cal.
73. **The bias-edge case of the logic bench lay beyond the new wait.**
    tests/cases/logic_params_bias_edge.txt started the bias 5.0 us after pd
    fell, inside the 13-period wait (5.2 us) but after the 10-period one
    (3.6-4.0 us to the first compare period's phi1), so it had become a
    second late-bias case. Fix: t_bias_us 3.5, inside the shortest wait
    (pd falling just before phi2 does); bias_late (6.3 us) stays beyond it.
## The strobe's instant against the crossings (gs_strobe)

74. **gs_strobe's RC instant sends the search to a rail at x_ff_rchi
    (code 0) and x_ss_rclo (code 15): what the instant has to follow.**
    Cause, from runs at e00e36a (gs_ota and gs_rztrim extracted, the other
    cells schematic; lr 134):
    - strobetrack (`signoff sim ... strobetrack`, code 12): t_stb_ns /
      fc_mhz / stb_fc = tt 27.65 / 23.02 / 0.637, ss_cold 34.20 / 20.82 /
      0.712, ff_hot 21.75 / 26.44 / 0.575, x_ss_hot 36.05 / 18.90 / 0.681,
      x_ff_lowv 22.25 / 25.78 / 0.574, x_ss_rclo 21.30 / 32.71 / 0.697,
      x_ff_rchi 35.30 / 16.42 / 0.580. From ff_hot to x_ff_rchi (the same
      transistors, passives low to high) the RC moves x1.62 and the loop's
      1/fc x1.61: there the strobe follows the loop's time constant to 1 %.
    - where the calibration step crosses its final value, by code: scratch
      decks (not committed): gs_stage at one fixed code in calibration
      (cal = hold = track = cmpen = 1, phases and load as the model's
      decision deck), gs_strobe replaced by a stub that never strobes, so
      Ct tracks out through the phase; tx = phi2's rise to out's first
      reaching its own value at phi2e's fall (the step is 0.287-0.290 V).
      tx in ns at codes 0 / 3 / 6 / 9 / 12 / 15:
      tt 19.3 / 20.1 / 21.4 / 23.8 / 26.8 / 32.0;
      ss_cold 23.6 / 24.7 / 26.2 / 28.6 / 31.0 / 34.0;
      ff_hot 16.4 / 17.0 / 18.0 / 19.8 / 21.9 / 25.3;
      x_ss_hot 27.5 / 29.6 / 31.9 / 36.6 / 41.5 / 51.0;
      x_ff_lowv 17.3 / 17.9 / 18.8 / 20.3 / 22.0 / 24.3;
      x_ff_rchi 33.3 / 38.9 / 43.1 / 53.9 / 60.6 / 72.8
      (tt, ff_hot, x_ff_lowv and x_ff_rchi run without the sign-off's
      .spiceinit, ss_cold and x_ss_hot with it; x_ss_rclo not run, see
      75). The noiseless wake's landing at lr 134 (tt 11, ss_cold 11,
      ff_hot 9, x_ff_rchi 0) sits where tx(code) = t_stb - 2 ns at tt,
      ff_hot and x_ff_rchi, t_stb - 4 ns at ss_cold (the decision's own
      offsets: Ct's lag, the switches' charge, the strobe's kick on out).
    - so the x_ff_rchi rail is not a time-constant error of the strobe:
      the window moves. The sweep at x_ff_rchi (build/sweepx1 of the main
      tree) puts the fastest code at 2 (36.5 ns; window 2-6), against 9 at
      ff_hot, and tx climbs ~3 ns a code there against ~0.6 at ff_hot: the
      trim's step (res_high_po_5p73 units less the switches' Ron, both
      against the second stage's 1/gm2) is a larger part of the loop's
      damping when the passives are high and the transistors fast. At
      x_ss_rclo every code settles within 7 % of the fastest (27.1-28.9
      ns, fastest 15): window 15-15 by its definition, yet no code there
      costs more than 7 %.
    - the instant each corner needs for fastest + 3 (tx at that code plus
      the offset above), in units of the loop's 1/fc: tt ~0.70, ff_hot
      ~0.63, x_ff_lowv ~0.62 (if its window is ff_hot's), x_ff_rchi ~0.71,
      ss_cold ~0.77. A strobe that follows 1/fc alone (a replica of the
      input pair's gm into a MIM) would move x1.106 from tt to ss_cold
      where ~x1.2 is needed (ss_cold onto its cliff) and x0.871 to ff_hot
      where ~x0.78 is needed (above its window); the RC moves x1.24 and
      x0.79, right there, and x1.28 to x_ff_rchi where x1.39-1.43 is
      needed. Neither time constant alone, nor a sum of the two (which
      would trade ss_cold for x_ff_rchi), gives all four.
    Fix, first cut (76): lr raised so that the sign-off corners land
    high in their windows and x_ff_rchi lands in its own; the redesign of
    the instant is open (75).
75. **A bias current into the strobe's RC node moved the instant the
    wrong way at x_ff_rchi (attempt, not kept).** Scratch cell: gs_strobe
    with a vbp port and a pfet_01v8 W=0.42 L=1 mirror of gs_bias's vbp
    diode (~1 uA), switched by g, charging r beside the resistor; the cell
    alone with the stage's loads and a gs_bias (scratch deck): t_stb at
    lr 134 fell 3.6 % at tt, 3.4 % at ss_cold, 4.1 % at ff_hot, 4.2 % at
    x_ff_rchi, 3.1 % at x_ss_rclo: the current times R over vdd is largest
    at x_ff_rchi (85 C, mobility low), so the added current shortens the
    instant most where it must be longest. The same figures say that a
    current sink there (slowing) would act the right way at x_ff_rchi but
    by only ~0.6 % per % of nominal slowing against tt: no lever. Also
    met: the scratch decks without the sign-off's .spiceinit stopped at
    -40 C ("doAnalyses: no such parameter on this device"); with it they
    ran. The x_ss_rclo step run and a replica-gm strobe were not done.
76. **First cut kept: the RC strobe at lr 152 (was 134); x_ff_rchi in its
    window but on its fastest code.** The redesign of the instant (74,
    75) was not finished in this cut; the strobe cell is unchanged and
    the stage's Xstb takes lr 152 (t_stb 30.75 ns at tt). Noiseless wake,
    `signoff sim signoff/stage.toml wake` and `crossings/crossings.toml
    wake`, --samples 0, gs_ota and gs_rztrim extracted, the other cells
    schematic, the counting gs_cal of e00e36a: code (window; t_settle):
    tt 14 (10-15; 28.26 ns), ss_cold 15 (11-15; 31.87), ff_hot 13 (9-14;
    23.77), x_ss_hot 10 (5-10; 35.88), x_ff_lowv 14 (10-15; 24.48),
    x_ss_rclo 15 (15-15; 27.18), x_ff_rchi 2 (2-6; 36.53). settle_fast (40
    ns) met at all seven. The windows at the crossings from the sweep bench
    (`crossings/crossings.toml sweep`, runs in build/sweepx1 and
    build/sweepx2 of the main tree, not rerun here): fastest code 5 / 10 /
    15 / 2 at x_ss_hot / x_ff_lowv / x_ss_rclo / x_ff_rchi; their phase
    margins not checked against 62-78 deg here. strobetrack at lr 152
    (t_stb_ns, stb_fc): tt 30.75, 0.708; ss_cold 38.05, 0.792; ff_hot
    24.20, 0.640; x_ss_hot 40.10, 0.758; x_ff_lowv 24.70, 0.637; x_ss_rclo
    23.60, 0.772; x_ff_rchi 39.35, 0.646. Still open: x_ff_rchi lands 4
    codes lower in its window than the other six (+0 against +4 or +5),
    on the cliff's edge, where the decision's noise will put many
    landings below it; ss_cold, x_ss_hot and x_ss_rclo sit on their
    windows' top code. Raising lr further moves x_ff_rchi up only by
    pushing the others off their tops: the instant has to move ~8-10 %
    later at x_ff_rchi against the others (74), which no single time
    constant of the loop gives.

## The model's decision from the stage's own t - h, and its landing statistics

"model" means `signoff sim signoff/stage.toml model --corner C --samples 0`
(benches/model.py, MODEL_JOBS=2), gs_ota and gs_rztrim extracted, the other
blocks schematic.

77. **The model bench's transistor wake voided its run on a searched
    measure (twice).** model at tt (the wake added to the bench, commit
    000f684 plus the change): "ngspice reported: meas tran thi when
    v(out)=1.101322e+00 cross=last ... failed!"; with that line let
    through, the next run stopped on the same measure's second line,
    "Error: measure thi when(WHEN) : out of interval". At code 12 the
    0.5 V step never crosses the band's upper edge (its first peak stays
    inside), which the wake bench expects: signoff/stage.toml lists thi and
    tlo in its may_fail. Cause: the model bench judged the wake's log with
    the sweep's error filter, which knows no searched measure. Fix:
    deck_errors lets the two lines of a failed measure named in may_fail
    through (the wake's thi and tlo), and nothing else; its test reads that
    run's log (tests/cases/wake_thi_failed.log). A wake whose calibration
    does not finish prints no code: the bench then prints wake_code -1 and
    landing_off_codes 16 (the row fails) rather than stopping.
78. **The model's bias never rose on a second wake.** Logic bench's
    driver by hand (benches/logic_tb.sv with
    tests/cases/logic_params_spread_mid.txt): "calibration 2: bias_ok
    -1.000 us after pd fell ... code 0". The bias wait, rewritten to wait
    on events instead of polling every 50 ps, read pd's last fall in the
    same time step as pd fell, before the block that records the fall had
    run, and waited from the first wake's fall: a negative delay. Fix: the
    wait reads the fall time one delta later (#0); the logic bench's output
    then matched the committed model's line for line (both 185 failures at
    that case: that bench still drives a hold period before each compare
    period, which gs_cal no longer has; not a file of the model's).
79. **A thousand wakes of the model without its waveform took 3 min 26
    s.** The statistics driver (benches/model_cal_tb.sv, WAVE = 0) with a
    table: each phi2 still computed the step's peak slope (2000 samples of
    the two-pole response) though out was not computed. Fix: the step's
    start is computed only with WAVE = 1; 1000 wakes then take 0.09 s, with
    the same codes.
80. **With the comparator's offset and the decision's noise the search
    lands anywhere from code 0 to 15 (cal_vs_best missed at tt).** model at
    tt (commit 28b97e3): the stage's own t - h just before gs_comp fires,
    read through the wake's sequence (benches/model_decstage.cir), falls
    from +2.02 mV at code 0 to -0.20 mV at code 15, 0.09-0.17 mV a code
    over codes 8-15, and crosses zero between codes 13 (+0.029 mV) and 14
    (-0.091 mV); the code before moved it by 0.014 mV at most (codes 8-13
    read again after 15, 8, 13, 9, 12, 10); the stage's own decision took
    the sign of t - h in all 22 compare periods. The noiseless model lands
    on 13 and the transistor wake on 12 (landing_off_codes 1, row
    model_landing met; the wake's trial at 13 comes after 14 and at
    another moment of vin's tone, and t - h there is within 0.03 mV of
    zero); agree_pct 1.12 %, model_settle 27.8 ns at code 13, the noiseless
    search 7.3 % slower than the model's fastest code 10. With a die's
    comparator offset (sigma 1.0 mV, the committed StrongARM's 0.995 mV)
    and a noise draw per decision (sigma 0.65 mV, a placeholder until the
    .noise integration gives it per corner), 400 wakes (20 dies of 20) land
    over all 16 codes; the 90th percentile of t_settle at the landed code
    over the fastest's is 34.6 % (row cal_vs_best, stretch, 15 %: missed).
    One code is ~0.13 mV against ~1.2 mV of offset and noise together: the
    decision resolves about ten codes, as the design analysis said. Open:
    the mended comparator's offset and counted decisions per bit (gs_cal's
    ND3 .. ND0) are the means; doc/calstats.md holds the statistics.
81. **Wakes land in the window in 32-65 % of cases, not 90 %; at ss_cold
    and ff_hot the code before moves t - h by more than a code.** model at
    tt, ss_cold, ff_hot (commit 28b97e3) and tools/calstats.py (30 dies of
    1000 wakes each, gs_cal's one decision per bit; doc/calstats.md): in
    the window [fastest, fastest + k] (make sweep's t_settle and margins)
    64.6 / 52.6 / 32.2 % of wakes; the 90th percentile of t_settle over the
    fastest's 45.5 / 50.7 / 48.8 %; the noiseless model lands on 13 / 13 /
    10 and the transistor wake on 12 / 12 / 10 (model_landing 1 / 1 / 0).
    The decision deck's codes 8-13 read again after another trial code
    moved t - h by up to 0.014 / 0.165 / 0.279 mV (fit_tmh_hist_mv), one to
    two codes at ss_cold and ff_hot: the table's single reading per code
    (after the code below it) is not the wake's history there. Open: the
    sigmas are placeholders (decision noise 0.65 mV at every corner, offset
    1.0 mV); the crossings and the counted-decision splits were not run.

## The decision path's comparator: an auto-zeroed preamplifier (gs_comp)

gs_comp (cells/gs_comp.spice) puts a two-stage resistor-loaded
preamplifier (gain ~46 at tt, 0.9 V) before its StrongARM latch, each stage
with output offset storage: the latch-side plates of its coupling caps are
held at vb while stb is low (t and h both tracking out), and released at
stb's rise. "comp" is `signoff sim signoff/stage.toml comp` (the bench
rewritten on the one-phase timing, gs_strobe making stb as in the stage);
"scratch" runs are the same deck with the kit's corner files (no
mismatch) and waveforms written out, outside the project.

82. **The az switches' NMOS alone stayed off at ss_cold.** Scratch comp at
    ss_cold, first cut (lvt NMOS az switches, W 0.42): during the
    auto-zero the latch's inputs read 0.5 V apart and stage 2's 0.12 V, at
    every instant: an nfet_01v8_lvt with its source at vb ~1.07 V and 1.7
    V on its gate sits below its threshold at -40 C (body effect). Fix:
    transmission gates (lvt NMOS and PMOS at the least size).
83. **~2 % of t's switch charge was stored with the offset.** Scratch comp
    at 1.2 V common mode: the az switches' PMOS halves opened on the same
    gate delay as Ct's switch (both two gates after stb), and stage 1's
    output read 1.6 mV (ff_hot) below its linear value for the same t - h:
    -0.27 mV referred to t - h at ff_hot, -0.15 mV at tt. A deck with t
    and h from ideal sources (no switch charge) read no such error (16 uV
    4.5 ns after h's step). Fix: the PMOS halves take stb on their gates,
    the NMOS halves NOR(stb, not en), one gate after; Ct's switch opens two
    and three gates after stb.
84. **The comp bench printed passing figures with an input missing.** In
    the rewritten deck at first (the same structure as the committed one):
    with phi2e gone t_dec_ns read 0, and with q gone q_pos 1, q_neg 0 and
    q_cm_ok 1, since each figure started at its passing value and kept it
    when its expression failed. Fix: each figure starts at its failing
    bound (100 ns, 16 mV, q_pos 0, q_neg 1, 1000 mV, 1e6 uA);
    tests/test_comp_meas.py drops q, phi2e and the supply in turn.
85. **t drifted 0.15 mV after the strobe: the tails' bias moved.** Scratch
    comp at tt, 0.9 V: t, held at the strobe, fell by 0.15 mV over the
    next 20 ns while h tracked a still out. vb (tapped from the
    reference's resistor, vb = VGS + I Rb) had the four coupling caps on it
    during the auto-zero and was still 28 mV from its value when the
    auto-zero ended; released, it moved the mirror's gate by 5 mV, the
    tails' current by ~1 % and stage 1's tail node by -4.5 mV, which
    reached the held t (not the driven h) through the pair's gate (~3 % of
    Ct). Nominal vos_mv was +0.28 / +0.32 mV at tt / ss_cold. Fix: vb from
    a divider of its own; the mirror's gate then stays within 0.1 mV
    (scratch), vos_mv +0.08 / +0.07 mV (same bench).
86. **vb moves while the auto-zero ends.** Same scratch runs: in phi1 (t
    and h at 0.6 V) stage 1's tail is in triode and its outputs sit near
    vdd; out's 0.3 V step at phi2's start brings them down ~0.36 V, which
    the coupling caps pass to vb (-125 mV at tt, recovering with ~30 ns),
    still 46 mV off and moving at 2.6 mV/ns at the strobe. Through the two
    sides' own az switches alone, a 10 % difference of their on-resistance
    would leave ~0.3 mV between the plates of stage 2's input (~0.05 mV
    referred to t - h). Fix: a transmission gate from plate to plate at
    both coupling pairs, so the auto-zero ends with the plates equal
    whatever vb does (vb's common mode is harmless).
87. **The t and h switches' own charge sets the decision's systematic
    error (open).** Scratch comp at 0.9 V, stb from gs_strobe: t - h left by
    the two switches when gs_comp fires reads -0.2 / -0.06 / +0.31 mV at
    tt / ss_cold / ff_hot (vos_mv +0.20 / +0.06 / -0.31 mV; at ff_hot the
    preamplifier's output 2 ns before firing, 1.82 mV at stage 2's input
    for t - h = +0.306 mV, is that t - h times stage 1's gain of ~6: the
    comparator's own share is under 0.02 mV). At ff_hot Ct's switch put +3.0 mV on t and Ch's
    +2.8 mV on h; with stb from a 1 ns source edge in place of gs_strobe's
    (the first bench) t took only +1.8 mV and vos_mv read +0.74 mV: the
    charge follows the edge that opens each switch, and stbb (gs_strobe)
    and hph (the stage's NOR and inverter) are not alike. Not mended here:
    the strobe's instant sets against one sign, not a spread over the
    corners of ~0.5 mV (~4 codes at ~0.125 mV a code).
88. **Under mismatch the residual reads 0.27 mV sigma at tt, not ~0.15
    (open).** comp (commit 2a2a0d3, 16 fixed-seed samples, schematic):
    vos_mv -0.38 .. +0.61 mV, sigma 0.268, at tt; -0.18 .. +0.35 mV,
    sigma 0.162, at ss_cold (the StrongARM alone, the committed bench at
    000f684, read 0.995 mV sigma at tt). Sample 2 at tt rerun with its
    waveforms (scratch, dv = 0): the t and h switches left -0.11 mV
    (nominal -0.20), and the comparator flipped at dv = -0.285 mV, so the
    comparator's own share is +0.40 mV: ~18 mV at the latch's inputs over
    the preamplifier's gain of ~46. The latch's pair is small (W L 1.5
    um^2, ~4 mV sigma from Pelgrom) and its inputs are the coupling caps'
    floating plates, so its kickback at firing (~0.2 V common mode) is not
    held down by a driven source as the 0.25 pF caps held it for the
    StrongARM alone; its mismatch adds to the latch's offset, which the
    auto-zero does not store. Next: more gain before the latch (stage
    gains are ~6.6 and ~7; resistor loads at gm/ID ~14 and 0.6 V allow
    ~10 each), or the latch's own offset inside the auto-zero.

## The decision's noise in simulation, and the strobe with the auto-zeroed comparator

89. **The noisy wake stopped at 3.9 us ("timestep too small"), and its
    first sample read noisy.** benches/wakenoise.py, first runs at tt
    (`signoff sim signoff/stage.toml wakenoise --corner tt`, commit
    833a3c8): with the OTA's noise as a PWL source of 0.5 ns steps the
    wake's transient stopped at 3.9 us with "Timestep too small ... trouble
    with node bvin#branch"; the same deck without that source ran, and with
    its points taken every 1 ns ran too (scratch copies, 4.5 us each): the
    source's step is 1 ns (its density cut at 200 MHz, so the steps'
    linear interpolation loses ~12 % of amplitude only there). The next run
    landed on code 7 (noiseless 12) and read err_pct 0.136 % on its first
    sample: out's own noise (~0.5 mV rms) against the 0.5 mV band, read on
    both the sample and the final value. The figures of the landed code are
    what the record is for, so both sources now stop at the start of the
    first sample's period (the period in which the wake deck reads the
    code): the calibration runs noisy, the sample after it is read
    noiselessly (rerun: code 7, t_settle 34.4 ns, err_pct 0.0142 %, loop
    margin 74.5 deg at code 7). The injected source's check against .noise
    (out(t) - out(t + 110 ns) in the phi2 network): 0.944 of .noise's.
90. **With the auto-zeroed comparator the noiseless search landed ~3 codes
    lower.** Noiseless wakes at lr 152 on a trial merge of the comparator
    (`signoff sim ... wake`, gs_ota and gs_rztrim extracted): codes 11 / 11
    at tt / ff_hot, where the StrongARM alone had landed 14 / 13 (design
    note 76): its systematic part of t - h (kickback and switch charge on
    the held caps, note 87) had leaned toward overshoot. lr 162 (scratch
    runs of the same merge, then the stage as committed in 3beea45, whose
    gs_comp differs from the trial only in comments): tt 13, ss_cold 14,
    ff_hot 11, x_ss_hot 9, x_ff_lowv 15, x_ss_rclo 15, x_ff_rchi 2 (t_settle
    27.4 / 31.2 / 22.3 / 35.1 / 24.9 / 27.2 / 36.5 ns), each inside its
    window (tt 10-15, ss_cold 11-15, ff_hot 9-14, x_ss_hot 5-10, x_ff_lowv
    10-15, x_ss_rclo 15-15, x_ff_rchi 2-6; doc/sweep.md,
    doc/sweep_crossings.md). x_ff_rchi stays on its window's bottom code at
    both lengths (its crossing time climbs ~3 ns a code, note 74): kept lr
    162; the strobe that would move x_ff_rchi alone is open (notes 74-76).
91. **The model's trial deck and the wake read t - h 0.4 mV apart at the
    same codes: the transient's tolerance, not the circuit.** Model bench
    at tt and ff_hot (make calstats, commit 3beea45): the noiseless model
    landed on 15 / 6 where the wake landed on 13 / 11 (row model_landing,
    1 code: missed by 2 and 5), the deck's t - h at tt falling only from
    1.05 to 0.33 mV over codes 2-15, all positive. A wake at tt with t, h
    and dec read in every compare period (a scratch copy of benches/wake.sp)
    read t - h 0.29 / 0.31 / 0.32 mV at code 8 (periods 12-14), 0.05-0.09
    at 12, -0.02 to -0.09 at 14, about 0 at 13; the deck, driven through
    the wake's own sequence of codes (8 8 8, 12 x 5, 14 x 5, 13 x 5; a
    scratch run of benches/model_decstage.cir), read 0.33 mV in its first
    compare period and 0.73 in the next two at the same code 8, then 0.49,
    0.37 and 0.42 at 12, 14 and 13: h agreed within 0.03 mV, t differed by
    ~0.4 mV. The control levels in the wake (lcmpen, lhold, ltrack and
    their buffered copies inside the stage) held steady through every
    compare period (its waveform written out). Both decks again with
    `.options reltol=1e-5`: t - h at code 8 read 0.275 / 0.275 / 0.275 mV
    in the deck and 0.2743 / 0.2744 / 0.2742 mV in the wake, within 1 uV
    of one another and steady from period to period. ngspice's default
    reltol (1e-3, ~0.9 mV on the calibration's 0.9 V level) had let t at
    the strobe, where out still moves, wander by ~0.4 mV: several codes of
    the search's signal, which is ~0.05 mV a code at tt at the strobe of
    lr 162 (the deck's slope over codes 10-15). Fix: signoff/stage.toml
    sets `reltol=1e-5` for every simulation ([spice] options; the wake ran
    about as fast). Every landing and every record of the decision before
    this (the noiseless landings of notes 47, 76, 90, the trial deck's
    tables, the first noisy wakes) was simulated at the default and is
    void as a figure of the decision; the sweep's windows (t_settle to 0.5
    mV) came from the default too and were not rerun. Noiseless wakes at
    reltol 1e-5, lr 162 (`signoff sim signoff/stage.toml wake` and
    `crossings/crossings.toml wake`, --samples 0, gs_ota and gs_rztrim
    extracted): codes 12 / 14 / 12 at tt / ss_cold / ff_hot, 9 / 13 / 15 /
    2 at x_ss_hot / x_ff_lowv / x_ss_rclo / x_ff_rchi, each in its window;
    t_settle 26.7 / 31.1 / 23.1 / 35.1 / 23.9 / 27.2 / 36.5 ns; t_wake
    11.24-11.25 us.
92. **Noisy wakes land in their window in 53-78 % of cases, not 90 %
    (open; three attempts).** The model's calibration with the comparator's
    offset per die and the decision's noise per decision (doc/calstats.md:
    30 dies x 1000 wakes, tools/calstats.py on the model bench's runs at tt
    and ff_hot, reltol 1e-5, circuits of 596d850):
    - attempt 1, one decision per bit, the StrongARM alone (1.0 mV offset),
      strobe lr 134, default reltol (note 81, void as to the decision's
      level, note 91): 32-65 % at the three corners;
    - attempt 2, the auto-zeroed gs_comp (0.268 mV), counted decisions 3, 5,
      5, 5, lr 162: 56.3 % at tt, 53.0 % at ff_hot;
    - attempt 3, the same with the counts 2, 4, 6, 6 (ties, which keep the
      bit, lean the search toward damping) and 4, 4, 5, 5: 77.5 / 72.8 % at
      tt, 60.9 / 65.3 % at ff_hot.
    The cause is the decision's signal against its noise (doc/decision.md):
    at lr 162 one code moves t - h by ~0.055 mV at tt and ~0.079 mV at
    ff_hot, against 0.81 / 1.08 mV rms of noise per decision (the OTA
    network's 0.64 / 0.90, gs_comp's preamplifier 0.47 / 0.57, kT/C 0.18 /
    0.21): some 15 codes a decision, which 18 decisions cannot resolve to a
    five-code window. gs_cal's counts stay 3, 5, 5, 5 in this cut (the logic
    bench, the flow and the wake's schedule were built on them); the split
    2, 4, 6, 6 is the better of those tried. Listed in signoff/pending
    (calstats-window).
93. **At x_ss_hot gs_comp's decision comes 1.5 ns before gs_cal reads it,
    not the 5.5 ns that the flow's constraint sets.** The model bench at
    x_ss_hot (`make calstats`, commit 2e9fd7f) stopped: its decision deck
    read dec at 1.31 V, 374 ns into compare period 28 (code 8, t - h
    +0.084 mV). A copy of that deck with dec, fire, phi2 and phi2e written
    out (the same header and cells) shows why: fire rises 0.4 ns after
    phi2e falls (363.9 ns), and dec moves 373.9-374.3 ns in every period
    whatever t - h is (+0.084, -0.122, +0.020 mV in periods 28-30), ~10.2
    ns after fire; phi2 falls at 375.5 ns, where gs_cal's flip-flops take
    dec. Cause: gs_comp's firing delay (a long-L NAND into its 10 x 10 um
    MIM, ~5 ns at tt to half the supply) at ss, 1.7 V, 85 C and the MIM's
    high corner; the latch itself resolves within ~0.5 ns of firing. The
    noiseless wake at x_ss_hot still landed on code 9, in its window
    (note 91), with ~1.5 ns of setup left. Fix, not built in this cut: a
    firing delay that holds ~5 ns at the slow crossing (a smaller MIM or
    a wider NAND; the delay only has to outlast the preamplifier passing
    h's hold-switch charge), then the comparator's offset record and the
    landings again. Listed in signoff/pending (comp-timing).
94. **The model bench's OTA deck at x_ss_rclo, code 9, found no operating
    point** ("timestep too small", initial timepoint, at the body node of
    XN1 in the gate driver of the deck's load switch XSl; `make calstats`, commit
    2e9fd7f): the run gave no figures, so x_ss_rclo has no model landing and
    no landing statistics in this record. The wake at x_ss_rclo ran (code
    15, note 91). Not traced further in this cut; listed in signoff/pending
    (model-x-ss-rclo).
95. **Transistor wakes with noise land in their window less often than the
    model says.** `make mismatch NOISE=1` at tt (30 fixed seeds of
    mismatch, each with its own noise seed; doc/mismatch_noise.md, commit
    2e9fd7f): 11 of 30 in the window 10-15 (37 %, binomial standard error
    9 %) against the model's 56.3 % (doc/calstats.md: gs_comp's residual
    offset per die and the decision's noise, no other mismatch), about two
    standard errors apart; every sample's loop margin inside 62-78 deg
    (72.5-77.0). At ss_cold 14 of the 27 seeds that ran (samples 22-24
    stopped at signoff's 30-minute time-out, the machine then shared with
    CI) landed in 11-15 (52 %, standard error 10 %) against the model's
    58.8 %; one margin above 78 deg (sample 13, code 13, 78.49 deg), and 8
    samples settled in 40.1-47.0 ns, the slowest on codes 13-15 that the
    nominal window counts good: mismatch moves each die's window. Likely
    cause of tt's gap, not shown: each transistor sample carries
    the mismatch of the whole stage (Ct and Ch and their switches, the OTA),
    which moves its t - h per code and its window, where the model moves
    only gs_comp's offset. The model's statistics at five corners (x_ss_hot
    and x_ss_rclo gave no figures, notes 93 and 94): 47.6-62.2 % with the
    counts 3, 5, 5, 5; the split 2, 4, 6, 6 gives 60.9-82.3 % at tt,
    ss_cold, ff_hot and x_ff_lowv but 32.5 % at x_ff_rchi (its window 2-6
    at the span's foot), so no split of those tried is better everywhere.

## The comparator's firing delay and the model's operating point at the crossings

96. **gs_comp decided after gs_cal's setup window at ss_cold and x_ss_hot,
    and not at all before phi2's fall at x_ss_hot in the comp bench (note
    93).** The comp bench on the cell of e464965 (`signoff sim
    signoff/stage.toml comp` and `crossings/crossings.toml comp`, schematic,
    no mismatch): t_dec_ns 6.49 / 8.37 / 5.25 ns after phi2e's fall at tt /
    ss_cold / ff_hot, and at x_ss_hot q_pos = 0, q_neg = 1 (q not settled 2
    ns before phi2 falls) with the latch's clock 8.08 ns after phi2e's fall;
    phi2 falls 12 ns after phi2e, and flow/constraint.sdc takes dec steady
    5.5 ns before that, so 6.5 ns is the latest decision it allows. Cause:
    the firing delay was a long-L NAND's current-limited pull-down into a
    10 x 10 um MIM, ~5 ns at tt, and a transistor's current at ss, 1.7 V
    and 85 C (or -40 C) is about half of tt's. Fix: the delay is an RC of
    the preamplifier's own kinds of passive (res_high_po, MIM), so that it
    follows the preamplifier's poles rather than the transistors: a NAND
    of minimum length, 10 um of res_high_po_0p35 (~10 kohm), the same MIM.
    A scratch copy of the comp bench with only its 0, 0, +5, -5, +5 mV
    sequence gave t_dec 5.96 / 4.80 / 4.32 ns at tt and 7.60 / 6.23 / 5.64
    ns at x_ss_hot for R of 20 / 13 / 10 um; 10 um kept. The whole comp
    bench with it: t_dec_ns 4.32 / 6.13 / 3.36 ns at tt / ss_cold / ff_hot,
    5.64 / 3.79 / 5.02 / 4.42 ns at x_ss_hot / x_ff_lowv / x_ss_rclo /
    x_ff_rchi, q_pos, q_neg and q_cm_ok right at all seven; the slowest,
    ss_cold, leaves dec steady 5.87 ns before phi2 falls. The residual
    offset (no mismatch) moved by at most 0.023 mV: 0.074 -> 0.090, 0.035
    -> 0.043, 0.152 -> 0.129 mV at tt / ss_cold / ff_hot, 0.012 -> 0.004 at
    x_ss_hot: the preamplifier has passed h's hold-switch charge by the
    earlier firing too. The transistors' share left in the delay (the
    gates before and after the RC, the latch's resolution) is what makes
    ss_cold the slowest.
97. **The model bench's OTA deck at x_ss_rclo, code 9, found no operating
    point (note 94): a convergence failure, not the circuit.** Rerun of the
    model bench at x_ss_rclo on e464965's circuits (`signoff sim
    crossings/crossings.toml model --corner x_ss_rclo`): the same stop at
    code 9 (gmin stepping and source stepping failed, "trouble with node"
    at the body node of a load switch's gate driver), every other code ran.
    Copies of that deck: with itl1 = itl6 = 1000 and 50 gmin and source
    steps it still failed; with rshunt = 1e15 (1e-15 S from every node to
    ground) or with reltol 1e-4 it ran. rshunt kept (reltol 1e-5 is what
    makes the decision's t - h right, note 91): code 8's deck at x_ss_rclo
    with and without it gives waves within 2.5 uV of each other on the
    same time points. benches/model_ota.cir sets it.
98. **The comparator's residual offset with the RC firing delay: 0.309 mV
    sigma at tt, from 0.268.** `signoff sim signoff/stage.toml comp --corner
    tt --samples 16` on a1e5181 (schematic, the signoff's fixed seeds):
    vos_mv -0.37 .. +0.72 mV, sigma 0.309 mV; t_dec_ns 4.16-4.45 ns (phi2
    falls 12 ns after phi2e); q right in every sample. The same seeds with
    the long-L delay (commit 2a2a0d3) gave 0.268 mV: the latch now fires
    ~2.5 ns earlier, so its own offset and kickback meet a preamplifier
    output that has had less time to grow, and reach the input divided by
    a slightly smaller gain (16 samples: the sigma's own standard error is
    ~0.05 mV). tools/calstats.py takes 0.309 mV per die (SIGMA_VOS_MV) for
    the model's landing statistics and the model bench's cal_vs_best.
    ss_cold's sample set was not rerun.
99. **With the RC firing delay the noiseless landings moved up by 0-2
    codes, and at x_ff_rchi the model's landing is 2 codes off the wake's.**
    make crossings at a1e5181 (doc/crossings.md: every block's bench, the
    wake, the loop and now the model bench at the four crossings; the ota
    bench at x_ss_rclo timed out at signoff's 30 minutes while five model
    runs shared the machine, rerun alone below) and the model bench at tt,
    ss_cold and ff_hot on 38a0917 (make calstats's steps; doc/calstats.md).
    The wake's codes: 12 / 14 / 13 at tt / ss_cold / ff_hot (12 / 14 / 12
    with the long-L delay, note 91), 10 / 15 / 15 / 4 at x_ss_hot / x_ff_lowv
    / x_ss_rclo / x_ff_rchi (9 / 13 / 15 / 2), each inside its window;
    t_settle 35.76 / 24.87 / 27.15 / 38.29 ns at the crossings (settle_fast,
    40 ns, met). The model bench now runs at every crossing: x_ss_hot
    (dec read mid-swing before, note 93) gives model code 10 against the
    wake's 10, x_ss_rclo (no operating point before, notes 94, 97) 15 against
    15, x_ff_lowv 14 against 15, x_ff_rchi 2 against 4: row model_landing
    (at most 1 code) missed at x_ff_rchi by one code. The stage's t - h
    there (the model's decision deck, fit_tmh_mv): +0.144 / -0.035 / -0.003
    mV at codes 2 / 3 / 4, nearly flat over codes 3-4; the model's
    noiseless decision takes t - h alone, while gs_comp's residual offset
    at x_ff_rchi without mismatch is +0.090 mV (comp bench, note 96), about
    a code and a half of that corner's signal; the firing's earlier instant
    moved it, and with it the wake's landing. Not mended: the model would
    carry the comparator's nominal offset per corner (a comp bench run
    inside the model bench), listed in signoff/pending
    (model-landing-x-ff-rchi). The landed shares with offset and noise:
    doc/calstats.md (57.8 / 59.0 / 52.7 % at tt / ss_cold / ff_hot, 41.8 /
    66.9 / 76.6 / 45.6 % at the crossings, counts 3, 5, 5, 5).
100. **In CI's run on a clean clone in a folder with capitals (/tmp/ciOXDS)
    the model bench's own transistor wake never finished calibrating, and
    model_landing read 16 codes at every corner.** Its log: "Unable to open
    input file" for /tmp/cioxds/main/build/gs_cal.vvp: ngspice lowercases
    the d_cosim .model line, and benches/model.py wrote the file's absolute
    path into it (the sign-off's own wake bench, which signoff runs, names
    a link in its run folder, and benches/loop.py did so too; every earlier
    run had a lowercase path). Fix: benches/cosim.py links build/gs_cal.vvp
    into the deck's folder and names it ./gs_cal.vvp; the model bench's
    wake, the datasheet's wakewave and the noisy wake use it (tests in
    tests/test_model_fit.py: a root with capitals, a missing file, a deck
    that does not name it). Rerun below (the model bench at tt in a clone
    at /tmp/Fix_Check).
101. **CI did not finish within its 120 minutes (the run on a clean clone
    of 3524a9a stopped at 7200 s inside signoff/stage.toml).** Cause, read
    from the stage run's folders of CI's run of 717ea2f and from benches
    run at tt on this machine (`signoff sim ... --corner tt`, several at
    once, so each time below is on a shared machine): signoff starts the
    benches in the order of the rows, locked rows first, eight at a time;
    the chained wake (row chain_settle, the project's own) therefore
    started only after 68 minutes, behind the 16 mismatch runs, ran ~49
    minutes a corner, and the fault bias_rs_length then reran the model
    bench at three corners. The parts: the ota bench 804 s, of which its
    two DC sweeps (41 + 81 points) took ~12 minutes: under the sign-off's
    .spiceinit (ngbehavior=hsa; "hs" alone does it) Newton failed from one
    sweep point to the next and gmin stepping ran at every point, because
    of the two closed-loop copies of the OTA in the deck (the sweep with
    them taken out: 0.9 s); the wake 924 s (the circuits of e464965: 734
    s; gs_comp's RC firing delay, note 96, costs a quarter); the loop 754
    s; the model bench 1008 s and 3425 s of processor time (16 OTA decks
    ~90 s each, its decision deck and its own wake ~12 minutes each).
    Changes, each read against the run before it:
    - the ota bench unpowers the two loop copies for its sweeps (Vda = Vdb
      = 0; they take nothing from the bias lines that the open-loop copy
      shares but gate charge): 233 s at tt, every figure the same to the
      digit printed (gain_db 73.541, vd0, pm_min_deg 50.465, each code's
      margins);
    - the largest time step of the wake, wake2 and decision decks is 0.5 ns
      (0.2 ns before): the wake at tt read code 12, t_settle 26.73 ns,
      err_pct 0.015 %, the same i_active_ua and offset (0.2 ns: 12, 26.72,
      0.0148 %), in 12.6 minutes against ~15; the decision deck's t - h
      moved by 2 uV at most at any of its 22 compare periods (1 ns: 7 uV;
      a code's signal at tt is ~0.05 mV). The sweep, OTA-fit and strobe
      decks, which read waveforms within a phase, keep their steps;
    - the model bench's own wake stops just after the code is read (12.35
      of 15.5 us; benches/model.py wake_code_deck, with tests);
    - pytest runs beside the sign-off in `make test`.
    Found on the way, and mended: the loop bench's Rdc (1 Gohm from x to
    out, there for the small-signal analysis's DC level) was in the
    calibrating transient too, feeding ~0.3 nA into x through each
    calibration step, ~0.1 mV at the strobe (one or two codes of the
    decision's signal): the loop bench landed one code above the wake at
    every corner (13 / 15 / 14 against 12 / 14 / 13 in CI's run of
    717ea2f), so its margin was read at a code the wake did not choose.
    It is now a current source that conducts only in the small-signal
    analysis (Bdc, sel = 1); with it and the wake's 0.5 ns step, the loop
    at tt lands on code 12 as the wake does, pm_deg 76.05 (76.22 at code
    13 before), 685 s.
102. **The model bench refitted the model in every CI run, at three
    corners, and again in the fault run: about a third of CI's processor
    time.** Each corner's fit is 16 OTA decks (~90 s each), the tail,
    strobe and bias decks and the decision deck (a whole-stage run through
    the wake's sequence, ~12 minutes), 3425 s of processor time at tt
    (note 101); the fault bias_rs_length reran all of it at three corners
    after every other bench had finished, since a model fitted from the
    faulty circuit follows it and only the model's own row could see the
    fault (review G3). Fix: the fit is its own bench (modelfit, `model.py
    fit`), run by `make model-params`, which commits the parameters at tt,
    ss_cold and ff_hot in model/params with the corner and a digest of
    every source the fit reads (benches/model.py FIT_SOURCES: the cells,
    the stage, the layout scripts, the fit's decks and code, gs_cal, the
    corners, the sign-off's simulator options). The model bench in CI reads
    them and runs the model, the transistor wake until its code and the
    transistor stage's step at the model's code. A stale file fails pytest
    (tests/test_model_params.py, the digest against the sources now), and
    a circuit fault planted after the fit leaves the model where the
    intended circuit put it, so model_agreement, against the transistors,
    is the row that sees it: the fault bias_rs_length is now aimed at it.
    make crossings fits at the crossings first (build/crossings/params,
    named by MODEL_PARAMS_DIR).
103. **The chained wake ran last in CI and set its length.** signoff starts
    a configuration's runs in the order of its rows, the specification's
    (locked) rows first, and row chain_settle, the project's own, named
    wake2: two whole stages to 14.7 us, the longest single simulation (past
    45 minutes a corner with CI's other benches beside it). In CI's run of
    717ea2f it started 68 minutes into the stage's sign-off, and in the run
    on a clean clone of df19fa5 (stopped by hand at 25 minutes, to change
    this) its turn was still ~30 minutes away, behind the 16 mismatch runs;
    with the faults after it, the whole came to about two hours. Fix: the
    chain is its own configuration, signoff/chain.toml (the stage's
    library, drawn cells, options and corners; the bench wake2 and the row
    chain_settle, moved out of signoff/stage.toml unchanged), and `make
    signoff` starts it first, on three cores, beside the drawn cells'
    configurations and the stage's. CI's run on a clean clone of 355783f:
    SIGNOFF PASS on every configuration, pytest 261 passed, 94 minutes in
    all (the stage's rows 73 minutes, the chain 70-77 minutes a corner
    beside them, the stage's three faults 20 minutes after); the chain's
    time-out is now 110 minutes (it was 90 in that run). The stage's runs measured in
    that stopped run (stage start 03:10:32): the wake 19-21 minutes and the
    loop 17-18 at the three corners, the ota bench 5 (with the model bench
    and a model run of this note's check beside them).

## Two stages in a chain: the next stage's reset as a load

104. **The chain sweep bench, and what it costs.** benches/chainsweep.py
    (signoff/chain.toml, bench chainsweep; tests/test_chainsweep.py): stage
    1 at each fixed code 0-15 with stage 2 running at a fixed code of its
    own (the stage alone's noiseless wake code, 12 / 14 / 13 at tt /
    ss_cold / ff_hot), stage 2 sampling stage 1 in its phi2 with wake2.sp's
    phases, the step read where stage 2 samples it (phi2e's fall, 138 ns
    after phi2's rise) against out1 where the 2 us phi2e falls; the window
    [fastest, fastest + k] as tools/calstats.py's, 15 %. make sweep runs it
    beside the stage alone (CHAIN_JOBS = 2 ngspice processes at a corner)
    and tools/sweep_table.py writes the chain's table into doc/sweep.md
    with wake2's stage 1 code (CHAIN_WAKE2) against the chain's window.
    What failed: at the sweep bench's 0.2 ns largest step one code of the
    two whole stages ran past 20 minutes on the shared machine (8 cores
    loaded; the same deck with the reset's head start of note 105 took 20
    minutes, the circuit before it had reached 1.5 of 3.5 us when stopped at
    22 minutes: stage 2's clipped output and its reset's slewing take many
    small steps). Fix: the chain sweep takes wake2.sp's 0.5 ns largest step
    (design note 101), whose t_settle1 it stands beside; three corners of
    16 codes are still hours, so make sweep runs them outside CI. Found on
    the way: a deck written from a command bench's header and cells and run
    by hand needs the sign-off's ngspice init ($SPICE_USERINIT_DIR, set ng_nomodcheck
    among others): without it ngspice stops at ss_cold on gs_bias's XSW2
    (pfet_01v8 W=0.42 L=20, bin 41: "Fatal: Pclm is not positive").
105. **What slows stage 1 in the chain: stage 2's reset starts from its
    clipped output; attempt 1, the reset's head start.** A scratch deck of
    the chain sweep (tt, stage 1 and stage 2 at code 12, gs_ota and
    gs_rztrim extracted, ngspice without the sign-off's init) with x2 and
    out2 saved. In stage 1's phi1 stage 2 amplifies stage 1's 0.5 V sample
    by two: out2 heads for 1.6 V and clips. At stage 1's phi2 rise stage
    2's phi1 and phi1e rise together: its reset switch joins out2 (~0.5
    pF at ~1.6 V: Cf, the hold and track dummies, the wire) to x2 (Cs2's 1
    pF, its bottom plates now on out1 at ~0.6 V), so x2 jumps ~0.3 V, and
    stage 2's OTA, in its unity-feedback reset (phase margin 48-58 deg),
    slews out2 and x2 back by ~1 V and rings; every volt x2 moves is
    pushed through Cs2 into out1 while stage 1 settles. Neither the
    benches' next-stage load (1 pF to vref through a switch, reset to vref
    in phi1) nor stage 2's input-load dummy (1 pF to vss) moves, so the
    stage alone and the calibration never see it. Fix (stage/gs_stage.spice,
    the reset's head start): from phi2's fall to phi1's rise (the gap after
    the amplifying phase; an SR latch of two NOR2 set by phi2 and cleared
    by phi1, and a NOR2 of the phases) x is tied to out (12/16, the reset
    switch's size) and to vref (10/20): the OTA, in unity feedback through
    the gap, follows x down, and at phi1's rise x and out stand at vref.
    Nothing is sampled in that gap (the next stage took out at phi2e's
    fall, gs_cal read dec at phi2's fall and gs_comp's latch holds it), and
    the reset loop sets x's charge again before phi1e falls. Figure before
    and after, stage 1's t_settle at code 12, tt: 31.25 ns in the chained
    wake before (CI's run on a clean clone of 355783f; the stage alone's
    wake 26.69 ns, its sweep 26.8 ns); 25.08 ns after, read where stage 2
    samples (the scratch deck, with the vref switch at 4/8: x2 was then
    still 17 mV above vref at phi1's rise, out2 having come down from 1.6 V
    with a ~9 ns time constant, hence 10/20 in the product; x2 within 5 mV
    of vref 20 ns into the phase, 0.2 mV at 25 ns).
106. **The chained wake at ss_cold with the reset's head start: stage 1
    lands on the stage alone's code but settles slower (attempt 1 of row
    chain_fast, missed).** wake2 (signoff sim signoff/chain.toml wake2
    --corner ss_cold, gs_ota and gs_rztrim extracted, commit 6011f38):
    code1 14 (13 before; the stage alone's wake 14), code2 15, err1_pct
    0.067 % (0.0208 % before; chain_settle 0.1 %), t_settle1 38.14 ns
    (34.70 ns before at code 13, CI's run on a clean clone of 355783f; row
    chain_fast 32 ns; the stage alone 31.06 ns at code 14). out1 at stage
    2's sample stood 0.40 mV above its final value (1.1015 against 1.1011
    V) and crossed the band's upper edge last at 38.1 ns: the first peak
    and the slow tail after it sit ~0.3 mV higher than the stage alone's
    (its sweep: 0.04 % first peak at code 14). The scratch deck at tt (note
    105) showed the same, smaller: out1 +0.45 mV at 35 ns, +0.2 mV at 138
    ns, a 0.091 % first peak against the stage alone's 0.06 % at code 12.
    Read then as the cause (not shown: the head start slows the stage
    alone as much, note 107): with the gap's charge gone, what is left is
    stage 2's reset loop holding x2 against stage 1's step charge (1 pF x 0.5 V in ~10
    ns): x2 rose 65 mV at 3 ns, fell 12 mV below vref at 10 ns and came
    back by 25 ns (the tt deck), and that return pushes charge through Cs2
    into out1 after stage 1's own first peak. Attempt 2: x held at vref
    through a switch for the first ~15 ns of phi1 as well (note 107).
107. **Attempt 2, x held at vref ~15 ns into phi1 as well; the stage alone
    checked: the head start itself slows the stage alone (row chain_fast
    missed, both attempts withdrawn).** Attempt 2 (commit 2ae2545): a
    gs_strobe on phi1 (lr 60, ~15 ns) and a 10/20 switch x to vref from
    phi1's rise until it fires, beside attempt 1's gap. Stage alone, the
    sweep bench's deck at ss_cold, code 14 (scratch decks with the
    sign-off's header, cells and ngspice init; gs_ota and gs_rztrim
    extracted), t_settle / first peak / final value: without the head
    start (0ce1f2e) 31.06 ns / 0.042 % / 1.1014 V (the wake's 31.06 ns);
    attempt 1 (6011f38) 46.60 ns / 0.116 % / 1.1011 V; attempt 2
    (2ae2545) 57.97 ns / 0.131 % / 1.1010 V, each with t_settle still
    moving 2-4 ns from the period before (not in its periodic steady
    state; 0.01 ns without). So the first peak 0.3 mV higher that wake2
    showed in note 106 is the head start's own, in stage 1 itself, not
    stage 2's reset loop: forcing out from ~1.1 V to vref in a few ns
    through the switches, with the OTA in its unity feedback, leaves the
    stage a slow tail that carries into the next phi2 and beyond. Its
    path was not probed; the class-AB second stage's g7 (coupled from n1
    through XCB and restored through XRF over several periods, the
    overload recovery of review N7) fits a shift that lasts periods and
    moves the final value by 0.3-0.4 mV. The chained wake with attempt 2
    (signoff sim signoff/chain.toml wake2 --corner ss_cold, commit
    2ae2545): 51.78 ns at code 15 (note 108). Both attempts are taken out of
    stage/gs_stage.spice (back to 0ce1f2e's): the design is not made
    weaker for the chain's row.
108. **Where row chain_fast stands, and what the mend needs.** Best
    figure at ss_cold: 34.70 ns, the circuit as it is (CI's run on a clean
    clone of 355783f; row 32 ns; tt 31.25 and ff_hot 18.88 ns, both met);
    attempt 1 38.14 ns (note 106); attempt 2 51.78 ns at code 15 (code2
    15, err1_pct 0.0798 %; signoff sim signoff/chain.toml wake2 --corner
    ss_cold, commit 2ae2545, gs_ota and gs_rztrim extracted: 55 minutes),
    the stage alone's slowing again. Two attempts are recorded, not three: the chained wake takes ~42 minutes at ss_cold on
    the shared machine and a third did not fit. The chain sweep did not
    run to completion at any corner: one code at ss_cold (scratch deck,
    attempt 1) was still running at 59 minutes and was stopped, so the
    chain's window is not measured and stage 1's calibrated code is not
    placed against it; make sweep's chain runs need a cheaper deck (stage
    2 clipping on a 0.5 V sample forces small steps; a step of 0.25 V,
    which stage 2 passes without clipping, would cut that) or a longer
    time-out than the 180 minutes given. What the mend needs, from notes
    105-107: stage 1's step in the chain meets stage 2's reset loop at its
    phi1 rise, where stage 2's output comes down from its amplified level;
    starting that reset from rest by switches outside the OTA costs the
    OTA's own recovery, so the reset loop's margin (48-58 deg) and its
    output stage's recovery from a fast swing belong to gs_ota (not
    edited here). No calibration mode is added to gs_cal: without the
    chain's window there is no showing that the load while calibrating
    must change.

## Recovery from an overload (g7's reset in phi1e)

110. **A sample driven into a rail left the next normal sample 0.3 % of
    0.5 V off (the second review, N7).** The overload bench
    (benches/overload.py, benches/overload.cir: two copies of the stage at
    the corner's wake code, no calibration, the bias started from the DC
    point as the sweep bench; one copy samples vin = vdd in period 3 and
    vin = 0 in period 9, 0.85 V otherwise, the other 0.85 V throughout;
    out read where phi2 starts to fall), at tt on the circuit of 3f67b7c
    (gs_ota and gs_rztrim extracted, the rest schematic): the first normal
    sample after the high overload 1.54 mV low (-0.308 %), after the low
    one 1.49 mV high (+0.298 %); the second after each -0.09 / +0.08 %,
    the third -0.02 %: a decay of ~3.6 a period. (That run's deck read
    v(vdd) unsaved and stopped after printing its readings, from which
    these are; the deck saves it since.) Cause, from scratch copies of the
    deck on the schematic with g7, p8, n1 and x saved (tt): in the high
    overload n1 falls to 8 mV, g7 follows it through XCB (0.36 V below the
    reference copy's) and XRF moves XCB's charge meanwhile; once the reset
    brings n1 back, g7 sits 0.095 V above the reference's at phi1e's end
    and 0.053 V at the next phi2's end: it recovers with ~0.3 us (XRF with
    XCB times the loop's Miller factor on it, ~4 pF, and XM7's gate; p8,
    XM8's diode, follows g7 by ~0.18 of its swing, ~13 kohm). While g7 and
    n1 move, the first stage supplies XCB's current, an input offset of
    C_XCB d(n1 - g7)/dt / gm1: x reads 4.1 mV above the reference at
    phi1e's end, the reset stores that on Cf, and at phi2's end the offset
    is smaller: the sample carries the difference times the stage's noise
    gain. The low overload is the same with the signs turned (n1 towards
    the tail, g7 up, XM7 off).
111. **Attempt 1: a faster restoring path, XRF 20 um (~20 kohm) in place
    of 60: worse, 2.16 / 1.92 %.** Scratch copy of the overload deck on the
    schematic at tt (before: the same copy with 60 um read -0.37 / +0.36
    %): first normal sample 10.8 mV low after the high overload and 9.6 mV
    high after the low one; the second sample -0.12 / +0.09 %. With the
    faster path more of g7's excursion moves XCB's charge during the
    overloaded phase, XRF's larger current pulls p8 (XM8's diode) 60 mV
    off, and the recovery (~0.14 us) is still fast-moving between phi1e's
    end and phi2's end, so the offset stored and the offset at the end
    differ more. (The reverse, XRF 150 um, ~150 kohm: +0.032 / -0.038 % in
    the same copy, the error falling about as the cube of the time
    constant; not taken: g7 reaches p8 after pd through the same path, and
    at 2.5 times the time constant XM7's current would come within 1 % of
    its final value ~4.5 us after p8 at tt, against the start-up row's 5 us
    from pd with the bias's own ~1.7-2.9 us before it.)
112. **Attempt 2: g7 reset to p8 in every phi1e through a switch, p8 as it
    was: 1.26 / 0.59 %.** A gs_tgate wn=1 wp=2 from g7 to p8 on phi1e (g7
    and p8 brought out of gs_ota for it), scratch copy at tt on the
    schematic: the first sample 6.3 mV low after the high overload and 3.0
    mV high after the low one, the second within 0.02 %. The switch pushes
    g7's excess charge into p8, whose only paths are XM8's diode (~13
    kohm) and XN8's 10 uA: at phi1e's end p8 was still 10 mV above its
    level and g7 11 mV, both falling at ~0.25 mV/ns, so x stored a 3.2 mV
    offset that was gone by phi2's end. A wider switch (wn=4 wp=8) read
    the same (-1.15 / +0.49 %): p8, not the switch, sets the reset's pace.
113. **Attempt 3: the same switch with p8 stiffened four times: met,
    0.0040 / 0.0020 % at tt.** gs_g7rst in stage/gs_stage.spice: the
    switch and three more copies of XM8 (pfet W=5 L=1) and XN8 (nfet W=2
    L=1) on p8, the same sizes as gs_ota's own (a scratch copy with one
    XM8 of W=20 and one XN8 of W=8 met too, within 0.002 %, but the stage
    drew 378 uA against 296: the wider devices' thresholds differ and p8
    sat lower). p8's resistance falls to ~3.3 kohm and the reset's time
    constant with g7's ~4 pF to ~20 ns, so phi1e's 195 ns leave nothing
    of the overload; in phi2 the switch is open and g7 follows n1 through
    XCB as before. The overload bench at tt on fd5e70b's circuit (gs_ota
    extracted with its g7 and p8 pins, LVS 16 devices and 12 ports
    matched, signoff run signoff/ota.toml SIGNOFF PASS, dc_gain 66.88 dB
    at ff_hot as before): the first normal sample 0.02 mV low after the
    high overload and 0.01 mV high after the low one (0.0040 / 0.0020 %;
    the run stopped on the same unsaved v(vdd) after its readings); the
    stage draws 334.6 uA against 304.7 (XN8b-d's 30 uA). The other
    corners and the rest of the rows: note 114.
114. **g7's reset at the three corners and what it costs the other rows.**
    The overload bench on dc763fb (gs_g7rst in the stage; gs_ota and
    gs_rztrim extracted, the rest schematic; `signoff sim
    signoff/stage.toml overload --corner C --samples 0`): overload_err_pct
    0.0040 / 0.0122 / 0.0004 % at tt / ss_cold / ff_hot (after the high
    overload -0.0040 / -0.0122 / -0.0004 %, after the low one +0.0026 /
    +0.0086 / +0.0004 %; the second sample after each within 1 uV of the
    reference), row overload_recovery (0.1 %) met at all three; 9-12
    minutes a corner (two stages to 4.8 us). The rest, each one corner
    alone on the same circuit (fd5e70b or later, the benches' own wiring of
    g7 and p8 since): signoff run signoff/ota.toml SIGNOFF PASS (DRC clean,
    LVS 16 devices and 12 ports, dc_gain 66.88 dB at ff_hot, the planted
    layout fault caught); the ota bench at ff_hot: gain_db 66.803 (66.803
    before), pm_min_deg 52.45 (48.34 before: the phi1 loop at every code
    ~4 deg up, 52.4-58.9 deg, with g7 tied to the stiffened p8 in phi1e;
    the phi2 loop 71.3-74.7 deg, as before to 0.1 deg); the sweep bench at
    tt: fastest code 10, 25.32 ns (25.3), code 12 26.79 ns (26.8), code 0
    40.05 ns (39.8), slowest / fastest 1.58 (1.57), overshoots as before
    to 0.01 %, pss_dev 0.006 ns, stage current 334.7 uA (305); the bias
    bench at ss_cold: t_start_us 2.374 (2.928 in CI's run of 355783f: g7
    now reaches p8 through ~3.3 kohm of p8 rather than ~13), i_ota 219.3
    uA. The supply current rises by the three XN8 copies: 334.6 / 236.6 /
    475.2 uA a stage at tt / ss_cold / ff_hot in the overload bench
    (active_current, at tt, 600 uA). Not rerun here: the wake at any corner
    (its code, t_settle, offset; the loop bench's calibration at tt stands
    for the code, note 115), the loop at ss_cold and ff_hot, mismatch, the
    crossings, the model's fit (gs_ota, the stage, the layout script,
    model_ota.cir, bias.sp and model.py are among its sources: make
    model-params is to be rerun).
115. **The loop's margin and the OTA's rows at tt and ss_cold with g7's
    reset.** Same circuit, each bench alone at one corner: the loop bench
    at tt (its own calibration through d_cosim, then the phi2 loop at the
    code it chose): code 12, pm_deg 76.06 (76.05 in CI's run of 355783f),
    fc 22.97 MHz; the ota bench at tt: gain_db 73.54 (73.5), pm_min_deg
    54.59 (50.5), the phi2 loop 71.9-75.7 deg over the codes (as before to
    0.1 deg); at ss_cold: gain_db 76.23 (76.2), pm_min_deg 57.59 (53.6),
    the phi2 loop 73.0-76.6 deg. With ff_hot (note 114) the OTA's rows
    hold at the three corners, the least phase margin over codes and loops
    now 52.45 deg at ff_hot.

## The MST equations for the class-AB OTA, and the datasheet's operating figures

116. **tools/mst.py with the class-AB second stage at gs_ota's fixed Cc:
    Yang's (24) puts Rz 10-32 codes above make sweep's fastest code (first
    attempt at the mst-span row, design review N5).** Before: the two-pole
    model took gm2 from XM6 alone and chose its own Cc: 2.6-4.4 kohm at Cc
    0.30-0.36 pF, codes 50-59 (make mst at d1dd323). Changed: XM7 drives
    out through XCB above g7's corner, gm2 = gm6 + gm7 XCB/(XCB + C_g7) (h7
    0.723-0.781 over the corners and crossings, the deck's own ac at 20 MHz
    within 0.7 % of it), XCB in series with C_g7 loads n1 (C1 0.89-0.93 pF,
    of which 0.48-0.51 pF is that load), Cc fixed at gs_ota's probed value
    (0.395 / 0.450 / 0.508 pF at ff / tt / ss capacitors), Rz from (24)
    alone for D = 0.001 at the measured f. After (make mst at bf21efb,
    schematic): Rz 2116 / 2321 / 1818 ohm at tt / ss_cold / ff_hot and
    2590 / 1866 / 1448 / 3026 ohm at x_ss_hot / x_ff_lowv / x_ss_rclo /
    x_ff_rchi, codes 28.5 / 30.2 / 27.3 and 33.4 / 30.0 / 25.1 / 34.3
    against the fastest 10 / 11 / 9 and 5 / 10 / 15 / 2: missed by
    +10.1 to +32.3 codes. The term: (24) takes the third pole (20) as
    1/(Rz C1), which holds for C1 << Cc, C2; with XCB's load C1 is twice
    Cc, and at the (24) Rz the pole that (23) places reads 3.4x its target
    at tt (tools/mst.py's check w3/(beta_o w1), 3.44). The class-AB gm2
    itself moves (24) little: gm2 cancels in its leading term, Rz ~ kd Cc /
    (4 f gm1 C1), and what moved Rz from 3.4 to 2.1 kohm at tt is C1 (0.41
    -> 0.91 pF) and the fixed Cc (0.32 -> 0.45 pF).
117. **(25a) alone at the fixed Cc: no nearer (second attempt).** The Rz that
    puts the zero on the first non-dominant pole at gs_ota's Cc, 1/gm2 +
    (C1 + C2)/(Cc (gm2 + g1 + g2)): codes 26.0 / 25.5 / 28.1 and 25.4 /
    31.4 / 33.4 / 23.9 (make mst at bf21efb, column Rz (25a) code), 14-22
    codes above the fastest. With Cc fixed, (22) and (23) cannot both hold:
    each alone lands off the span, on the same side.
118. **The full small-signal network's own fastest Rz lies below the span
    (third attempt); it leaves out 2.5-3.6 deg of phase lag.** tools/mst.py
    now steps its full network (Yang's Fig. 6(a) with Rz, Cc and the g7
    node: XCB, C_g7, XRF to an AC ground, gm7) in the closed loop at f and
    searches the Rz that settles it fastest to 0.1 %: 18-30 ohm, the
    search's lower end, at six of the seven corners (codes -4.1 to -10.6:
    the network's margin is 73.77-76.38 deg already at Rz = 0 there, about
    Yang's MST margin of 73.8 deg for D = 0.001: at gs_ota's Cc with the
    class-AB gm2 the small-signal loop needs no Rz), and 447 ohm at
    x_ss_rclo (code -4.3; margin 71.68 deg at Rz = 0).
    The network against the transistors at the same Rz: at code 8 its
    margin is 77.3 / 77.7 / 76.6 and 78.5 / 76.5 / 75.2 / 79.1 deg (make
    mst at bf21efb, schematic), where the ota bench's phi2 loop reads 74.1
    / 75.1 / 73.3 and 76.0 / 73.5 / 72.2 / 76.1 deg (doc/sweep.md,
    doc/sweep_crossings.md, extracted cells): 2.5-3.3 deg more; at the Rz
    of make sweep's fastest code, 2.6-3.6 deg more (tools/mst.py's
    network_pm on the same operating points, a scratch script, against
    the ota bench's 74.5 / 75.7 / 73.5 and 75.1 / 73.8 / 73.2 / 74.2 deg).
    Estimated parts of it, not in the network:
    the mirror's pole (gm3 over ~0.12 pF at nm, ~460 MHz: ~1.5 deg on the
    half of the signal that passes it at 24 MHz), and the drawn cells'
    wiring, which the ota bench simulates extracted and the mstop bench
    does not (the ota bench on the schematic reads ~1 deg more: least
    margin 51.48 against 50.46 deg at tt, doc/datasheet.md); the switches'
    resistance in series with Cs and with the next stage's 1 pF gives lead,
    not lag. In phase margin the sweep's fastest code is Yang's MST point
    within 2 deg (73.2-75.7 deg against 73.8 deg): what the equations miss
    is the mapping from Rz to margin (this lag, ~0.3 deg per 100 ohm of
    Rz, i.e. ~1 kohm), and at ss_cold the large step, whose fastest Rz lies
    above the small step's (note 36). A scratch copy of the network with
    the mirror's node added (XM3 taken as XM4's copy, nm's capacitance from
    XM3's and XM4's gates and XM1's and XM3's drains, on the same operating
    points): its margin at code 8 falls by 1.1-1.8 deg (75.77 / 76.25 /
    75.04 and 77.11 / 74.98 / 73.42 / 77.86 deg against the ota bench's
    74.1 / 75.1 / 73.3 and 76.0 / 73.5 / 72.2 / 76.1), and its own fastest
    Rz stays below code 0 at six corners (codes -4.4 to -10.9; 4.5 at
    x_ss_rclo against its fastest 15): not kept. Not mended;
    signoff/pending mst-span keeps the figures. Next: the operating point
    from the extracted cells (the mstop bench probes devices, so it runs on
    the schematic), and the small step's fastest code from a sweep at
    0.1 V to judge the equations against.
119. **The per-sample output noise with the phi1 reset's stored sample:
    0.91 / 0.70 / 1.16 mV rms at out at tt / ss_cold / ff_hot, SNR 51.8 /
    54.1 / 49.7 dB for a 0.5 V amplitude sine (estimates; run ds-bf21efb,
    the noise bench at codes 12 / 14 / 13, extracted).** The datasheet's
    noise was the phi2 network's .noise and kT/C alone (0.52 / 0.40 / 0.71
    mV at out). Added: .noise of the phi1 reset network
    (benches/phi1_net.inc), the charge that the floating island keeps when
    phi1e opens (the reset switch's current density over 2 pi f, over Cf):
    0.74 / 0.57 / 0.92 mV at out, more than the phi2 network's own 0.50 /
    0.38 / 0.68 (the reset loop, at beta = 1, crosses near 90 MHz against
    the phi2 loop's ~24 MHz). Its closed
    switches are noiseless resistors of the measured on-resistance
    (103 and 122 ohm at tt), so that their noise is counted once, in kT/C. Two
    failures of the first deck, both mended before any figure: its on-
    resistance probes XtR and XtS clashed with the stage's own instance Xts
    (ngspice's names are case-blind: "device already exists"), renamed XonR
    and XonS; and `setplot noise1` found no plot, because a noise plot's
    number follows the deck's earlier plots (two op runs before it made the
    density plot noise2): the deck takes the plot before the integrated one
    (`setplot previous`). The sum takes the three terms as independent; the
    OTA's 1/f part, common to the stored and the phi2 sample, cancels
    between them, so the estimate errs high by it (116 uV of the stored
    sample's 740 uV at tt lies in 1 kHz - 100 kHz).
120. **The steps bench: the stage at the wake's code for steps of +-0.5,
    +-0.25 and +-0.1 V (run ds-bf21efb: `signoff sim signoff/stage.toml
    steps --corner C --samples 0` at tt, ss_cold and ff_hot, codes 12 / 14
    / 13, extracted; doc/datasheet.md's table).** The +0.5 V step reads
    26.72 / 31.02 / 23.68 ns, the wake bench's 26.69 / 31.06 / 23.64 ns in
    CI's run on a clean clone of 355783f (same deck and code). Falling
    steps settle later than rising ones: 4.6-5.7 ns at 0.25 V, 2.9-4.7 ns
    at 0.1 V; the -0.5 V step does not settle inside the phase at tt and
    ff_hot (0.131 and 0.150 % at its end; 69.50 ns at ss_cold; note 121).
    A failure of the bench's first measure, mended before these figures:
    it read each step's height from out at phi2's rise, where the clock
    edges have already kicked out ~30 mV up (0.6229 V against a reset level
    of 0.5998 V for the rising 0.5 V step at tt), so the steps read 0.478
    and -0.533 V for +-0.5 V and the 0.1 % band was taken of the wrong
    height; the height is now the final value less out 5 ns before phi1e
    opens (0.501 and -0.496 V).
121. **The falling 0.5 V step (out 0.6 -> 0.1 V) keeps a tail of ~0.7 mV at
    the phase's end at tt and ff_hot: g7's slow return through XRF.** A
    scratch copy of the steps bench's decks at tt (code 12, saving n1, g7
    and x): for the rising step n1 ends 4.4 mV below its reset level
    (0.7290 -> 0.7248 V at the phase's end) and g7 within 1 mV of where it
    started, and out is settled by 27 ns; for the falling one n1 has to
    rise 21 mV by the phase's end and 27 mV by the end of the 2 us phase
    (0.7306 -> 0.7520 -> 0.7578 V): at out = 0.1 V XM6 works at VDS = 0.1
    V, below its saturation voltage, and needs more gate voltage for the
    same current. XCB carries n1's rise onto g7 (+9.0 mV at 40-80 ns),
    which then returns toward p8 through XRF (g7's corner ~1 MHz,
    XRF (XCB + C_g7) ~0.16 us; 0.5764 V at the phase's end, 0.5710 V at 2
    us), and as XM7's gate returns, XM7 gives more current, which n1 and
    out must follow: the tail of a pole-zero doublet at g7's corner, whose
    size grows with n1's shift between the reset and the step's end (the
    same path that design review N7 names for the overload). ss_cold
    settles it in 69.50 ns. Not mended, no attempt made: a smaller XRF
    shortens the tail but lets g7 drift inside the phase (gs_ota's
    comment); the datasheet states the falling 0.5 V step's figure as it
    is.

## The sign-off's simulator options

122. **CI's run of 3f67b7c did not finish within its 120 minutes** (the
    stage's rows took 5401 s there, 4374 s in the run on a clean clone of
    355783f on this machine; the faults and the chain after them were cut
    off). Cause: every transistor wake (the wake, the loop and the model
    benches each run one, 25 in the stage's sign-off and three two-stage
    wakes in the chain's) ran at ngspice's sparse solver and at trtol 1:
    ngspice lowers the truncation-error tolerance from 7 to 1 for any
    circuit holding an XSPICE 'A' device (gs_cal's d_cosim and its bridges),
    which it prints as "Reducing trtol to 1 for xspice 'A' devices". The
    wake at tt (the deck of CI's run, alone beside other simulations)
    spent 72 % of its analysis evaluating devices (497 of 692 s with KLU),
    over 105 000 timepoints (19 000 rejected) and 3.1 iterations each; a
    larger time-step bound did not help (1 ns: 92 500 timepoints, 651 s;
    2 ns: 86 700, 596 s; the steps are set by the truncation error, not the
    bound), and device bypass (bypass=1, 455 s) moved err_pct from 0.0148
    to 0.0078 % and the offset by 25 uV, so it was not taken. Fix: the KLU
    solver (options "reltol=1e-5 klu") and `set xtrtol=7` ([spice] init of
    signoff/stage.toml and signoff/chain.toml, which reaches every ngspice
    run of the sign-off, command benches too, through its .spiceinit).
    The same wake deck at tt: sparse, trtol 1: 793 s, code 12, t_settle
    26.69 ns, err_pct 0.0148 %, gain_err 0.0321 %, offset 0.9985 mV; KLU,
    trtol 1: 692 s, the same figures; KLU, trtol 7: 489 s, 68 700
    timepoints, code 12, 26.68 ns, 0.0148 %, 0.0320 %, 0.999 mV, i_active
    305.9 uA alike. signoff sim loop at tt: 6.6 minutes (17-21 in CI's
    run), pm 76.05 deg at code 12 as there; ota at tt: 2.8 minutes (7),
    gain 73.54 dB, pm_min 50.47 deg as there. The chained wake at tt (a copy
    of CI's deck, beside other simulations): sparse, trtol 1 in CI's run
    70-77 minutes a corner; KLU, trtol 1: 36.6 minutes, 129 000
    timepoints; KLU, trtol 7: 19.4 minutes, 79 100 timepoints, codes 12
    and 15, t_settle1 31.23 ns and err1 0.0184 % (CI's run: 12 and 15,
    31.25 ns, 0.0188 %). The
    model's parameters are refitted under these options (make
    model-params: the options are among the fit's sources). What failed
    then: the refit with KLU ran the fit's OTA decks (four copies of the
    phi2 network, no 'A' device, 630 ns) at ~15 minutes each, and a copy
    of one (tt, code 0) alone beside the same load took 221 s of analysis
    with the sparse solver and more than twice that with KLU (4 221
    timepoints, device evaluation 163 s of it with the sparse solver):
    KLU is not taken, and the sign-off runs at the sparse solver with
    trtol 7 (options "reltol=1e-5", init "set xtrtol=7").
123. **The model's refit stopped at ss_cold: its OTA decks started from a
    wrong state.** make model-params on 2ac624e (g7's reset, gs_g7rst, in
    every network of benches/model_ota.cir): tt and ff_hot fitted, and at
    ss_cold model.py refused two codes ("it draws -1146.5 uA: its bias is
    not running", codes 15 and 7). Cause: at ss_cold the transient's own
    operating point failed gmin and source stepping on 11 of the 16
    codes' decks and fell back to ngspice's transient operating point;
    i(vdd) at t = 0 read 409-730 uA, or less than nothing, where the five
    decks whose operating point converged read 702.388 uA each. An `op`
    of the same deck (c15 and c1) converged (source stepping) to 702.388
    uA; ngspice's optran with a 3 us supply ramp to 10 or 40 us settled
    at 717 uA instead, another state. Fix (benches/model.py, wave_job):
    each OTA deck first runs as an `op`, whose node voltages go into the
    transient deck as .nodeset lines; the transient's operating point then
    converges to the DC point (702.388 uA at codes 15 and 7 at ss_cold,
    a scratch copy of those decks). Tests: tests/test_model_fit.py
    (the nodesets from a printed operating point, branch currents left
    out, a garbled or empty one refused).
124. **CI's chained wake stopped at ff_hot at its 60-minute time-out.** In
    CI's run on a clean clone of 30d9b30 (8 cores; the stage's sign-off
    and pytest beside the chain's three corners), wake2 took 59.4 and
    58.1 minutes at tt and ss_cold, and at ff_hot ngspice had not finished
    after 60 minutes, so chain_settle and chain_fast had no value there and
    signoff/chain.toml failed. Cause: the bench's time-out (minutes = 60)
    sat at the run's own length under CI's load: two whole stages to 14.7
    us at reltol 1e-5, trtol 7 and the sparse solver (note 122). Fix: the
    bench's time-out set to 90 minutes in signoff/chain.toml; the deck,
    its rows and their limits are as before. The chain runs beside the
    stage's own sign-off, so CI's length stays that of the longer of the two.

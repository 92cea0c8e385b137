* Overload bench body (run by benches/overload.py after the sign-off's header
* and cells, with .param b3 b2 b1 b0: the corner's trim code, held; no
* calibration). Two copies of the stage on the same phases, supply,
* reference and code, each with its own next-stage load:
*   XA  vin = vref + 0.25 V (0.85 V: out 0.6 -> 1.1 V, the wake bench's 0.5 V
*       step) in every period but two: period 3 samples vin = vdd (out would
*       go to 0.6 + 2 x 1.2 = 3.0 V: it runs into the high rail) and period 9
*       samples vin = 0 (out would go to -0.6 V: the low rail)
*   XR  vin = 0.85 V in every period: the reference run, the same normal
*       sample with no overload before it
* The first normal sample after each overload (periods 4 and 10) against
* the reference's sample in the same period is the figure (overload.py).
*
* Schedule (period 400 ns, as benches/wake_harness.inc; at 50 %: phi1 0-200,
* phi1e 0-195, phi2 225-375, phi2e 225-363 ns of each period); vin changes
* at 300 ns of the period before the one that samples it (its switch is off
* in phi2), with 1 ns edges. The transient starts from the DC operating
* point inside phi1, as the sweep bench (benches/sweep.cir): gs_bias has one
* DC solution, so the bias runs from t = 0 (no pd release, no wake).
* Every period's out is read where phi2 starts to fall (375 ns), as the wake
* bench reads its samples.
.include $ROOT/stage/gs_stage.spice
* one copy: the stage with its own drive resistors (the wake harness's: vref
* 50 ohm, vin, pd and the phases 100 ohm) and its own next-stage load, so
* that the overloaded copy's currents do not reach the reference through a
* shared node; the ideal sources are shared
.subckt ovl_copy vin_s vref_s p1 p1e p2 p2e pd_s lc3 lc2 lc1 lc0 out vdd vss
Rref vref_s vref 50
Rvin vin_s vin 100
Rpd pd_s pd 100
Rp1 p1 phi1 100
Rp1e p1e phi1e 100
Rp2 p2 phi2 100
Rp2e p2e phi2e 100
Xst vin vref out phi1 phi1e phi2 phi2e pd vss vss vss vss lc3 lc2 lc1 lc0 dec vdd vss gs_stage
* the next stage's sampling capacitor (1 pF MIM) and its switches: to out in
* phi2, reset to vref in phi1 (as the wake bench)
Xcl1 out cl phi2 vdd vdd vss gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd vss gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
.ends ovl_copy

XA vina_s vref_s p1 p1e p2 p2e pd_s lc3 lc2 lc1 lc0 outa vdd 0 ovl_copy
XR vinr_s vref_s p1 p1e p2 p2e pd_s lc3 lc2 lc1 lc0 outr vdd 0 ovl_copy

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
* XA's vin: 0.85 V; vdd for period 3 (from 1.1 us to 1.5 us); 0 for period
* 9 (from 3.5 us to 3.9 us)
Vvina vina_s 0 PWL(0 0.85 1.1u 0.85 1.101u {vdd} 1.5u {vdd} 1.501u 0.85
+ 3.5u 0.85 3.501u 0 3.9u 0 3.901u 0.85)
Vvinr vinr_s 0 0.85
* power-down low; cal, hold, track and cmpen low (tied to vss in ovl_copy);
* the code's bits at 0 or vdd
Vpd pd_s 0 0
Vc3 lc3 0 {b3*vdd}
Vc2 lc2 0 {b2*vdd}
Vc1 lc1 0 {b1*vdd}
Vc0 lc0 0 {b0*vdd}

* phases: 12 periods from inside phi1, edges 1 ns
Vp1 p1 0 PULSE({vdd} 0 200n 1n 1n 199n 400n 12)
Vp1e p1e 0 PULSE({vdd} 0 195n 1n 1n 204n 400n 12)
Vp2 p2 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n 12)
Vp2e p2e 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n 12)

.control
set num_threads=1
save v(outa) v(outr) v(vdd) i(Vdd)
* 0.5 ns steps at most, as the wake bench (design note 101)
tran 0.1n 4.8u 0 0.5n
* each period's out at the end of its 150 ns phase, both copies, and their
* difference in uV (meas keeps ~7 digits: 1 uV at 1.1 V; echo prints out
* itself to 6, 10 uV);
* the vectors are va and vr ("or" is an operator in ngspice's expressions)
let k = 2
while k < 12
  let tk = k * 400e-9 + 375e-9
  meas tran va find v(outa) at=$&tk
  meas tran vr find v(outr) at=$&tk
  let duv = (va - vr) * 1e6
  echo "oa_$&k = $&va"
  echo "or_$&k = $&vr"
  echo "duv_$&k = $&duv"
  let va = -99
  let vr = -99
  let duv = -99e6
  let k = k + 1
end
* the supply current of the two stages over period 2 (normal samples in both)
meas tran iavg avg i(Vdd) from=0.8u to=1.2u
let i_stage_ua = -iavg * 1e6 / 2
echo "i_stage_ua = $&i_stage_ua"
* (meas prints its own "name = value" line: the printed vdd_v is a let's)
meas tran vddm find v(vdd) at=1u
let vdd_v = vddm
echo "vdd_v = $&vdd_v"
.endc
.end

* Loop gain at a held trim code (benches/wakenoise.py, after the sign-off's
* header and cells and a .param line b0..b3): the loop bench's network
* (benches/loop.cir: gs_core opened at the summing node x by Tian's probe,
* Rdc for x's DC level, the next stage's 1 pF through its switch) in the phi2
* configuration of normal operation, every phase and logic input a DC level:
* phi2 and phi2e high, phi1 and phi1e low, pd, cal, hold, track, cmpen low,
* the code from b3..b0. It prints pm_deg (benches/tian.inc) and fc_mhz.
.include $ROOT/stage/gs_stage.spice
Xc vin vref out phi1 phi1e phi2 phi2e pd lo lo lo lo c3 c2 c1 c0 dec x xo vdd 0 gs_core
Vtian x xo DC 0 AC 0
Itian 0 x DC 0 AC 0
Rdc x out 1G

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50
Vvin vin_s 0 0.6
Rvin vin_s vin 100
Vp1 phi1 0 0
Vp1e phi1e 0 0
Vp2 phi2 0 {vdd}
Vp2e phi2e 0 {vdd}
Vpd pd 0 0
Vlo lo 0 0
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}

* the next stage's sampling capacitor (1 pF MIM) and its switches
Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
op
let i_op_ua = -i(Vdd) * 1e6
echo "i_op_ua = $&i_op_ua"
alter Vtian ac = 1
ac dec 40 1e4 1e10
alter Vtian ac = 0
alter Itian ac = 1
ac dec 40 1e4 1e10
.include $ROOT/benches/tian.inc
let fc_mhz = tn_fc / 1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
.endc
.end

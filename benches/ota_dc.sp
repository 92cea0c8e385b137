gs_ota alone: open-loop DC gain at the stage's operating point, on a transistor bias
* The OTA is open loop: inp = vref (0.6 V, as the stage ties it), inn =
* vref + vd, vd swept; out (og) loaded by 1 pF (DC: no load). The nulling
* resistor from n1 to cz is a plain 1 kohm (near the fastest code's Rz): at
* DC no current flows in it, so it only gives cz its level. vbn feeds gs_ota's
* local copy of vbp (XN8, XM8), which sets XM7's gate level. pd is low.
* Bias: a constant-gm mirror source of transistors and a kit resistor, no
* ideal source between blocks: the core of gs_bias, as sized there (nfet
* W=2 L=1 diode on vbn, nfet W=8 L=1 with a res_high_po_1p41 l=40 in its
* source, pfet W=5 L=1 diode on vbp and its mirror), ~10 uA a branch; so
* the OTA runs at the stage's operating point (within 2% of the stage's
* ota bench in supply current), with no other cell in the bench. (A plain
* res_high_po-fed vbp diode, tried first, ran 14.7 uA at ff_hot and put the
* OTA 10% above it.) The beta multiplier also solves at zero current: a
* .nodeset points the operating point at the running state, and the guard
* below voids the figures unless the OTA draws current all through the sweep.
* Figures: gain_db, the least -d(og)/d(vd) in dB where og lies in 0.6 ..
* 1.1 V (the stage's output range); i_ota_ua, the OTA's supply current at
* og = 0.85 V; ibias_ua, the bias core's supply current. No figure is printed when the
* OTA draws under 20 uA anywhere in the sweep (the bias is not running) or
* when og does not span 0.6 .. 1.1 V in the sweep.
.param vd=0
Vdd vdd 0 {vdd}
Vdo vdo 0 {vdd}
XBN1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 vbp vbn ns 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBRS ns 0 0 sky130_fd_pr__res_high_po_1p41 l=40
XBP3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.nodeset v(vbp)=1.0 v(vbn)=0.75
Vref vref 0 0.6
Vvd xg vref {vd}
* g7 and p8 (ports for the stage's g7 reset) left to the cell alone here
XOTA vref xg og n1 cz vbp vbn 0 vdo 0 g7 p8 gs_ota
Rz n1 cz 1k
Cl og 0 1p
.control
set num_threads=1
* a coarse sweep finds vd0, where og falls through 0.85 V
dc Vvd -4m 4m 200u
meas dc vd0 when v(og)=0.85 fall=1
set vdz = "$&vd0"
* the supply currents at that point
alterparam vd = $vdz
reset
op
let iota = -i(vdo) * 1e6
let ib = -i(vdd) * 1e6
set i_ota = "$&iota"
set i_b = "$&ib"
* a fine sweep (5 uV steps, +-400 uV around vd0: 0.85 +- 0.25 V at
* 625 V/V) reads the gain; og must reach both ends of the window
let vlo = $vdz - 400e-6
let vhi = $vdz + 400e-6
dc Vvd $&vlo $&vhi 5u
let ag = -deriv(v(og))
let igmin = vecmin(-i(vdo))
let inr = (v(og) ge 0.6) * (v(og) le 1.1)
let npts = mean(inr) * length(inr)
let spans = (vecmin(v(og)) le 0.6) * (vecmax(v(og)) ge 1.1)
if igmin lt 20e-6
  echo "ota_dc: the OTA draws under 20 uA in the sweep: the bias is not running; no figures"
else
  if (npts > 2) & (spans > 0)
    let agm = ag * inr + 1e12 * (1 - inr)
    let gdb = db(abs(vecmin(agm)))
    echo "gain_db = $&gdb"
    echo "i_ota_ua = $i_ota"
    echo "ibias_ua = $i_b"
  else
    echo "ota_dc: og does not span 0.6 .. 1.1 V in the fine sweep; no figures"
  end
end
.endc
.end

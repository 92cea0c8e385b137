* mstop bench body (run by benches/mstop.py after the sign-off's header and
* cells): the OTA's operating point as the stage biases and loads it in phi2,
* for tools/mst.py, and the trim bank's span at the same corner.
*
* XA  the stage (gs_core, the netlist of gs_stage with x and the OTA's
*     inverting input as two ports, joined here by Vxa) held in phi2 of normal
*     operation by DC logic levels: phi2, phi2e high; phi1, phi1e low; cal,
*     hold, track, cmpen low; pd low; code 8 (c3 high), the code that gs_cal
*     starts from. The next stage's 1 pF and its switches on out, as in the
*     wake bench. Rdc (1 Gohm, x to out) gives the floating summing node its
*     DC level, so out rests at vref plus the OTA's offset (near 0.6 V); at
*     1 MHz Cf is 0.3 Mohm beside it. gs_bias runs from its DC solution (its
*     weak pull-up leaves the running state the only one); the script checks
*     the OTA's supply current.
*     f: an AC current into out (Iouta); f = Re v(x)/v(out), the divider that
*     the loop sees: Cf against Cs (bottom plates at vref through the closed
*     phi2 switches), the OTA's own input capacitance (inn on x) and the wire
*     on x, at its running operating point.
* XB  the same stage in the same phi2 state with pd high (bias and OTA off),
*     out driven by Vob (0.6 V, AC 1); XC gs_ota with gs_rztrim and gs_bias in
*     pd alone, out driven by Voc alike. The difference of the two out
*     admittances is everything on out in phi2 but the OTA and its trim bank:
*     the next stage's 1 pF and switch, the hold and track dummies, Cf in
*     series with x's load, the switches' junctions and the wire estimate on
*     out: cl + cw2 = Im(Y_B - Y_C) / (2 pi 1 MHz). (x's load in XB has the
*     OTA input off, a few fF of Cf's series load apart from XA's.)
* XT0..XT15  gs_rztrim at each code as benches/rztrim.sp measures it: end a
*     at n1's DC level (from XA's operating point), 1 uA out of end b; code
*     bits through two gs_inv each, as the stage drives them.
.include $ROOT/stage/gs_stage.spice

* ---- XA: the stage, running, in phi2 ----
Vdda vdda 0 {vdd}
Vrefa vrefsa 0 0.6
Rrefa vrefsa vrefa 50
Vina vinsa 0 0.6
Rvina vinsa vina 100
Vhia hia 0 {vdd}
Vloa loa 0 0
Rp1a loa phi1a 100
Rp1ea loa phi1ea 100
Rp2a hia phi2a 100
Rp2ea hia phi2ea 100
Rpda loa pda 100
XA vina vrefa outa phi1a phi1ea phi2a phi2ea pda loa loa loa loa hia loa loa loa deca xa xoa vdda 0 gs_core
Vxa xa xoa 0
Rdca xa outa 1G
Iouta 0 outa dc 0 ac 1
Xcla1 outa cla phi2a vdda vdda 0 gs_tgate wn=10 wp=20
Xcla2 vrefa cla phi1a vdda vdda 0 gs_tgate wn=10 wp=20
XCLa cla vrefa sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* ---- XB: the same stage in phi2, bias and OTA in pd, out driven ----
Vddb vddb 0 {vdd}
Vrefb vrefsb 0 0.6
Rrefb vrefsb vrefb 50
Vinb vinsb 0 0.6
Rvinb vinsb vinb 100
Vhib hib 0 {vdd}
Vlob lob 0 0
Rp1b lob phi1b 100
Rp1eb lob phi1eb 100
Rp2b hib phi2b 100
Rp2eb hib phi2eb 100
Rpdb hib pdb 100
XB vinb vrefb outb phi1b phi1eb phi2b phi2eb pdb lob lob lob lob hib lob lob lob decb xb xob vddb 0 gs_core
Vxb xb xob 0
Rdcb xb outb 1G
Vob outb 0 dc 0.6 ac 1
Xclb1 outb clb phi2b vddb vddb 0 gs_tgate wn=10 wp=20
Xclb2 vrefb clb phi1b vddb vddb 0 gs_tgate wn=10 wp=20
XCLb clb vrefb sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* ---- XC: the OTA and its trim bank alone, in pd, out driven ----
Vddc vddc 0 {vdd}
Vrefc vrefc 0 0.6
XbiasC vddc vbpc vbnc vddc 0 gs_bias
XotaC vrefc vrefc outc n1c czc vbpc vbnc vddc vddc 0 g7c p8c gs_ota
XrzC n1c czc 0 0 0 vddc vddc 0 gs_rztrim
Voc outc 0 dc 0.6 ac 1

* ---- XT0..XT15: the trim bank at each code ----
Vddt vddt 0 {vdd}
Vat at 0 0.75
Vt1 t1 0 {vdd}
Xit1 t1 t1b vddt 0 gs_inv
Xit2 t1b t1i vddt 0 gs_inv
Xit3 0 t0b vddt 0 gs_inv
Xit4 t0b t0i vddt 0 gs_inv
XT0 at bt0 t0i t0i t0i t0i vddt 0 gs_rztrim
It0 bt0 0 dc 1u
XT1 at bt1 t1i t0i t0i t0i vddt 0 gs_rztrim
It1 bt1 0 dc 1u
XT2 at bt2 t0i t1i t0i t0i vddt 0 gs_rztrim
It2 bt2 0 dc 1u
XT3 at bt3 t1i t1i t0i t0i vddt 0 gs_rztrim
It3 bt3 0 dc 1u
XT4 at bt4 t0i t0i t1i t0i vddt 0 gs_rztrim
It4 bt4 0 dc 1u
XT5 at bt5 t1i t0i t1i t0i vddt 0 gs_rztrim
It5 bt5 0 dc 1u
XT6 at bt6 t0i t1i t1i t0i vddt 0 gs_rztrim
It6 bt6 0 dc 1u
XT7 at bt7 t1i t1i t1i t0i vddt 0 gs_rztrim
It7 bt7 0 dc 1u
XT8 at bt8 t0i t0i t0i t1i vddt 0 gs_rztrim
It8 bt8 0 dc 1u
XT9 at bt9 t1i t0i t0i t1i vddt 0 gs_rztrim
It9 bt9 0 dc 1u
XT10 at bt10 t0i t1i t0i t1i vddt 0 gs_rztrim
It10 bt10 0 dc 1u
XT11 at bt11 t1i t1i t0i t1i vddt 0 gs_rztrim
It11 bt11 0 dc 1u
XT12 at bt12 t0i t0i t1i t1i vddt 0 gs_rztrim
It12 bt12 0 dc 1u
XT13 at bt13 t1i t0i t1i t1i vddt 0 gs_rztrim
It13 bt13 0 dc 1u
XT14 at bt14 t0i t1i t1i t1i vddt 0 gs_rztrim
It14 bt14 0 dc 1u
XT15 at bt15 t1i t1i t1i t1i vddt 0 gs_rztrim
It15 bt15 0 dc 1u

.control
set num_threads=1
op
* the bank's end a at n1's level in XA
let vn1 = v(xa.n1)
set vn1v = "$&vn1"
alter Vat dc = $vn1v
op
let iota = -i(vdda) * 1e6
echo "i_stage_ua = $&iota"
let vout = v(outa)
echo "out_v = $&vout"
echo "n1_v = $vn1v"
* the trim bank: Rz at each code, and the worst gate excursion beyond the rails
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rzc = (v(at) - v(bt$c)) / 1e-6
  echo "rz$c = $&rzc"
end
let gexc = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach i 0 1 2 3
    let e = max(-v(xt{$c}.gg{$i}), v(xt{$c}.gg{$i}) - v(vddt))
    if e gt gexc
      let gexc = e
    end
  end
end
echo "gate_excursion_v = $&gexc"
* the wire estimates of the stage at n1 and cz (lumped at n1: the two-pole
* model has no node at cz) and at out
let cw1 = @c.xa.cwn1[capacitance] + @c.xa.cwcz[capacitance]
let cw2 = @c.xa.cwo[capacitance]
echo "cw1 = $&cw1"
echo "cw2 = $&cw2"
* kept as a variable: the op plot's vectors are out of sight after the ac
set cw2v = "$&cw2"
* @probes@
ac lin 1 1meg 1meg
let fb = real(v(xa) / v(outa))
let w = 2 * pi * 1e6
let cb = imag(-i(vob)) / w
let cc = imag(-i(voc)) / w
let clw = cb - cc
let fbr = fb
let clr = clw - $cw2v
echo "f = $&fbr"
echo "cl = $&clr"
let cbr = cb
let ccr = cc
echo "c_out_stage_pd = $&cbr"
echo "c_out_ota_pd = $&ccr"
* the class-AB divider: g7 follows n1 by XCB/(XCB + C_g7) above g7's
* corner (~1 MHz); read at 20 MHz, near the phi2 loop's crossover
ac lin 1 20meg 20meg
let h7m = mag(v(xa.xota.g7) / v(xa.n1))
echo "h7_ac = $&h7m"
.endc
.end

* Model bench, decision deck body (benches/model.py): gs_comp on the stage's
* hold and track caps (0.25 pF MIM, 11.03 um) through the stage's hold and
* track switches (gs_tgate wn=2 wp=4), both charged to 0.9 V (where out
* ends in the calibration step) from 100 ohm sources, with the stage's
* timing (as benches/comp.sp): strobes at 100 and 900 ns (the first gives
* the comparator the history of an earlier firing), t opens at each strobe
* edge and closes 10 ns after stb falls, h opens 310 ns before the second
* strobe (the end of the hold period's phi2); gs_comp fires about 2 ns
* after the strobe, and q is read 90-99 ns after the second one. The t side
* carries vcm + dv; dv is searched (12 halvings on +-16 mV, one 1 us run a
* step) for the value at which q flips:
*   vos_mv  that dv: both switches' injection and the comparator's offset
*           and kickback, referred to t - h (16 or -16 outside the search)
* Controls through 100 ohm, 1 ns edges; en high from 10 ns.
Vdd vdd 0 {vdd}
Ven en_s 0 PWL(0 0 10n 0 11n {vdd})
Ren en_s en 100
Vcal cal_s 0 {vdd}
Rcal cal_s cal 100
Vstb stb_s 0 PULSE(0 {vdd} 100n 1n 1n 99n 800n)
Rstb stb_s stb 100
Vtrk trk_s 0 PULSE({vdd} 0 100n 1n 1n 109n 800n)
Rtrk trk_s trk 100
Vhld hld_s 0 PULSE({vdd} 0 590n 1n 1n 419n 800n)
Rhld hld_s hld 100
Vh h_s 0 0.9
Rh h_s ha 100
Vdv t_s1 0 0
Vt t_s t_s1 0.9
Rt t_s ta 100
XSh ha h hld cal vdd 0 gs_tgate wn=2 wp=4
XSt ta t trk cal vdd 0 gs_tgate wn=2 wp=4
XCh h 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCt t 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwh h 0 5f
Cwt t 0 5f
XDUT t h stb en q vdd 0 gs_comp
XLD q qn vdd 0 gs_inv wn=0.42

.control
set num_threads=1
save vdd q
set lo = -16m
set hi = 16m
alter vdv dc = $hi
tran 50p 1000n
let vhv = v(vdd)[0]/2
set vh = "$&vhv"
let qw = vecmin(v(q) + 10*((time lt 990n) | (time gt 999n)))
set okhi = 1
if qw lt $vh
  set okhi = 0
end
destroy all
alter vdv dc = $lo
tran 50p 1000n
let qw = vecmax(v(q) - 10*((time lt 990n) | (time gt 999n)))
set oklo = 1
if qw gt $vh
  set oklo = 0
end
destroy all
let nit = 0
while nit lt 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vdv dc = $mid
  tran 50p 1000n
  let qw = vecmin(v(q) + 10*((time lt 990n) | (time gt 999n)))
  if qw gt $vh
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
  let nit = nit + 1
end
let vos = 1000*($lo + $hi)/2
if $okhi = 0
  let vos = 16
end
if $oklo = 0
  let vos = -16
end
echo "vos_mv = $&vos"
.endc
.end

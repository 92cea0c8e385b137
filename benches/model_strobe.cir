* Model bench, strobe deck body (benches/model.py): gs_strobe alone at the
* stage's resistor length (model.py puts the lr of stage/gs_stage.spice's
* Xstb in place of @LR@), with the stage's loads as benches/strobe.sp gives
* them: stb on 20 fF of wire and a gs_inv, stbb on 20 fF and the track
* switch's phi input. phi2 through 100 ohm with 1 ns edges, period 400 ns,
* high 225-375 ns (50% points); en high. The second period is measured:
*   t_stb_ns  phi2 50% rise to stb 50% rise (150 if stb never rises)
Xs phi2 en stb stbb vds 0 gs_strobe lr=@LR@
Vds vds 0 {vdd}
Vdl vdl 0 {vdd}
Vp phis 0 PULSE(0 {vdd} 224.5n 1n 1n 149n 400n)
Rp phis phi2 100
Ve ens 0 {vdd}
Re ens en 100
Cws stb 0 20f
Cwb stbb 0 20f
Xc stb q vdl 0 gs_inv
Xt ta tc stbb trk vdl 0 gs_tgate wn=2 wp=4
Vtk trk 0 {vdd}
Vta ta 0 0.9
Ct tc 0 0.25p

.control
set num_threads=1
save v(phi2) v(stb) v(vds)
tran 0.05n 800n 0 0.05n
let vh = vecmax(v(vds)) / 2
let t0 = 400n
let tpr = vecmin(time + 1 * (((v(phi2) lt vh) + (time lt t0)) gt 0))
let tsr = vecmin(time + 1 * (((v(stb) lt vh) + (time lt tpr)) gt 0))
let t_stb_ns = (tsr - tpr) * 1e9
if t_stb_ns > 150
  let t_stb_ns = 150
end
echo "t_stb_ns = $&t_stb_ns"
.endc
.end

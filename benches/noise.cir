* Noise bench body (benches/datasheet.py noise, after the sign-off's header
* and cells and the code's .param line): the OTA and trim bank in the stage's
* phi2 network (benches/phi2_net.inc).
*   .noise  output v(out), input source Vn (in series with the OTA's inp):
*           onoise_spectrum is the network's output noise density (OTA,
*           bias, trim bank, the closed phi2 switches), inoise_spectrum that
*           density referred to the OTA's input (divided by the noise gain)
*   ac      Vcu ac 1 across one Cu/4 unit alone: its capacitance at this
*           corner (|i| / (2 pi f)), for the computed kT/C figures
* KLU breaks .noise in ngspice 45: the sparse solver is set.
* gs_g7rst (g7's phi1e reset and p8's copies) from the stage's file
.include $ROOT/stage/gs_stage.spice
.include $ROOT/benches/phi2_net.inc
Vcu cu 0 dc 0 ac 0
XCu cu 0 sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_op_ua = -i(Vdd) * 1e6
echo "i_op_ua = $&i_op_ua"
noise v(out) Vn dec 20 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
alter Vcu ac = 1
ac lin 1 1meg 1meg
let cu_ff = mag(i(Vcu)) / (2 * pi * 1e6) * 1e15
echo "cu_ff = $&cu_ff"
.endc
.end

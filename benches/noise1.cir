* Noise bench body, phi1 (benches/datasheet.py noise, after the sign-off's
* header and cells and the code's .param line): the OTA and trim bank in
* the stage's phi1 reset network (benches/phi1_net.inc).
*   op      the real switches' on-resistance at the corner (ron_rst_ohm,
*           ron_sig_ohm); the noiseless resistors of the network take them
*   .noise  output v(q), input source Vn: q is the current onto the island
*           that phi1e leaves floating (1 V per A), so onoise_spectrum /
*           (2 pi f) is the island's charge density, the noise charge that
*           the reset stores on x (datasheet.py integrates it)
* KLU breaks .noise in ngspice 45: the sparse solver is set.
.include $ROOT/benches/phi1_net.inc
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ron_rst = (v(tra) - v(trb)) / 1e-6
let ron_sig = (v(tsa) - v(tsb)) / 1e-6
echo "ron_rst_ohm = $&ron_rst"
echo "ron_sig_ohm = $&ron_sig"
alter Rrst = $&ron_rst
alter RsA = $&ron_sig
alter RsB = $&ron_sig
op
let i_op_ua = -i(Vdd) * 1e6
echo "i_op1_ua = $&i_op_ua"
let vx = v(x)
echo "x_v = $&vx"
noise v(q) Vn dec 20 1k 10g
* the density curves: the plot before the integrated one that noise leaves
* current (its number follows the deck's earlier plots)
setplot previous
wrdata noise1.txt onoise_spectrum
.endc
.end

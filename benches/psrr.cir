* PSRR bench body (benches/datasheet.py psrr, after the sign-off's header and
* cells and the code's .param line): the OTA and trim bank in the stage's
* phi2 network (benches/phi2_net.inc), two ac runs, one excitation each:
*   run 1  Vdd ac 1 (every supply of the network at once): out / vdd
*   run 2  Vsig ac 1 (Cs's bottom plates, as vin's step in phi2): out / vsig,
*          the signal gain (-Cs/Cf, ~2 in magnitude at low frequency)
* Each writes |v(out)| against frequency; datasheet.py reads both at 100 kHz.
* gs_g7rst (g7's phi1e reset and p8's copies) from the stage's file
.include $ROOT/stage/gs_stage.spice
.include $ROOT/benches/phi2_net.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_op_ua = -i(Vdd) * 1e6
echo "i_op_ua = $&i_op_ua"
alter Vdd ac = 1
alter Vsig ac = 0
ac dec 20 1k 100meg
let g_vdd = mag(v(out))
wrdata vdd_ac.txt g_vdd
alter Vdd ac = 0
alter Vsig ac = 1
ac dec 20 1k 100meg
let g_sig = mag(v(out))
wrdata sig_ac.txt g_sig
.endc
.end

* Slew bench body (benches/datasheet.py slew, after the sign-off's header and
* cells): the stage in normal operation at a fixed trim code, with a 0.5 V
* output step up and one down in alternate periods, and the wake bench's
* phases, sources and load (the next stage's 1 pF through its switches).
* datasheet.py replaces @B3@ @B2@ @B1@ @B0@ with the code's bits.
*   vin = vref + 0.25 V in even periods: out steps 0.6 -> 1.1 V in phi2
*   vin = vref - 0.25 V in odd periods:  out steps 0.6 -> 0.1 V in phi2
* (out starts every phi2 from the reset level, x = out ~ vref, so the falling
* 0.5 V step ends at 0.1 V.) vin changes at 390 ns of a period, after phi2.
* Four periods from the DC operating point inside phi1 (as the sweep bench);
* datasheet.py reads periods 2 (rising) and 3 (falling).
.include $ROOT/stage/gs_stage.spice
Xst vin vref out phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 dec vdd 0 gs_stage

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50
Vvin vin_s 0 PULSE(0.85 0.35 390n 1n 1n 399n 800n)
Rvin vin_s vin 100
Vpd pd_s 0 0
Rpd pd_s pd 100
Vcal lcal 0 0
Vhold lhold 0 0
Vtrack ltrack 0 0
Vcmpen lcmpen 0 0
Vc3 lc3 0 {@B3@*vdd}
Vc2 lc2 0 {@B2@*vdd}
Vc1 lc1 0 {@B1@*vdd}
Vc0 lc0 0 {@B0@*vdd}

* phases as the wake harness (period 400 ns; at 50%: phi1 0-200, phi1e 0-195,
* phi2 225-375, phi2e 225-363 ns), 1 ns edges through 100 ohm, starting high
Vp1 p1 0 PULSE({vdd} 0 200n 1n 1n 199n 400n)
Rp1 p1 phi1 100
Vp1e p1e 0 PULSE({vdd} 0 195n 1n 1n 204n 400n)
Rp1e p1e phi1e 100
Vp2 p2 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n)
Rp2 p2 phi2 100
Vp2e p2e 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n)
Rp2e p2e phi2e 100

Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(Vdd)
tran 0.1n 1.6u 0.78u 0.2n
wrdata out.txt v(out)
meas tran iavg avg i(Vdd) from=0.8u to=1.6u
let i_stage_ua = -iavg * 1e6
echo "i_stage_ua = $&i_stage_ua"
.endc
.end

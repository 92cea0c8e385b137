* Generator of tests/cases/noise_island_rc.txt (run: ngspice -b
* noise_island_rc.cir in tests/cases): the method of benches/noise1.cir on
* a circuit of known answer. An island (node x) of C = 1 pF to ground gains
* charge only through R = 1 kohm (noisy, 27 C) from ground; Vqi carries that
* current and Hq gives it as v(q), 1 V per A. The island's charge variance
* is kT C, so its voltage, the charge over C, is sqrt(kT/C) = 64.4 uV rms;
* the band 1 kHz - 10 GHz holds all but ~1e-3 of it (RC = 1 ns).
Vin in 0 dc 0 ac 0
R1 in xq 1k
Vqi xq x dc 0
C1 x 0 1p
Hq q 0 Vqi 1
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(q) Vin dec 10 1k 10g
setplot previous
wrdata noise_island_rc.txt onoise_spectrum
.endc
.end

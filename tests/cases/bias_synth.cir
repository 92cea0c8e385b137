* Synthetic bias-bench currents of known start times (tests/test_bench_meas.py).
* Written here. The test appends the .control block of benches/bias.sp.
*   (a) the OTA's supply current 0 until pd release (2 us), then
*       fa x (1 - e^(-dt/ta)): outside 1% until ta ln 100 after the release
*   (b) a linear rise to 90% of fb over the 10 us ramp, then the last 10%
*       decays with tau tb: outside 1% until tb ln 10 after the ramp's end;
*       it reaches half its final value at 10 x 0.5/0.9 = 5.556 us
*   gs_bias's own supply current: 5 nA before the release, 20 uA after
.param ta=0.2u tb=0.5u fa=258u fb=258u
Vdoa vdoa 0 1.8
Boa vdoa 0 I = time < 2u ? 0 : fa*(1 - exp(-(time - 2u)/ta))
Vdob vdob 0 1.8
Bob vdob 0 I = time < 10u ? 0.9*fb*time/10u : fb - 0.1*fb*exp(-(time - 10u)/tb)
Vdba vdba 0 1.8
Bba vdba 0 I = time < 2u ? 5n : 20u

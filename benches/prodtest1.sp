LAMQR production-test bench at the longest dead time: 16 test pulls, IBDT = 1 uA
* The sequencer waits for each rearm, so a good pixel passes at any dead-time setting (second
* review of the plan, case 5); the body is benches/prodtest_body.sp.
.param ibdt=1u
.include benches/prodtest_body.sp
* Gear integration: with the default trapezoidal rule this run stopped at 998.5 ns at tt ("timestep
* too small", node vens#branch) as the 14th pull began; a 10 ps or 20 ps step did not help, Gear did.
.option method=gear
.tran 20p 1500n 0 20p

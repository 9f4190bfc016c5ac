LAMQR production-test bench at the longest dead time: 16 test pulls, IBDT = 1 uA
.param ibdt=1u
.include benches/prodtest_body.sp
* Gear integration: with the default trapezoidal rule this run stopped at 998.5 ns at tt ("timestep
* too small", node vens#branch) as the 14th pull began; a 10 ps or 20 ps step did not help, Gear did.
.option method=gear
.tran 20p 1500n 0 20p

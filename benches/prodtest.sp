LAMQR production-test bench: the sequencer in the loop fires 16 test pulls, IBDT = 10 uA
.param ibdt=10u
.include benches/prodtest_body.sp
.tran 20p 720n 0 20p

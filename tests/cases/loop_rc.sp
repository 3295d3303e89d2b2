* loop_rc.sp  RC low-pass driven by a square, for the paused-run tests
V1      a    0    pulse(0 1 0 1n 1n 5n 10n)
R1      a    b    1k
C1      b    0    1p
.tran 10p 200n 0 50p
.end

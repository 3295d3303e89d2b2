* loop_rc_broken.sp  a deck whose transistor has no model
V1      a    0    pulse(0 1 0 1n 1n 5n 10n)
M1      b    a    0    0    nosuchmodel w=1u l=1u
R1      a    b    1k
.tran 10p 200n 0 50p
.end

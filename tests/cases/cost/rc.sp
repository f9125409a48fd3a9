rc low-pass: two transient runs in one circuit
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 20n
tran 10p 30n
rusage all
.endc
.end

* rc divider for the raw reader tests
.options reltol=1e-4

* stimulus
vin in 0 pulse(0 1.8 1n 100p 100p 4n 10n) ac 1

* divider and load
r1 in n1 1k
r2 n1 0 2k
c1 n1 0 1p

.control
set num_threads=1
op
tran 100p 20n
ac dec 5 1meg 1g
write rc_divider_binary.raw op1.all tran1.all ac1.all
set filetype=ascii
write rc_divider_ascii.raw op1.all tran1.all ac1.all
.endc
.end

wrdata format sample for the edge tests
* v(a) crosses 0.9 V rising at 0.5n and 10.5n, falling at 5.5n and 15.5n
* v(b) crosses 0.9 V rising at 10n and 20n (the last sample), falling at 5n and 15n

va a 0 pulse(0 1.8 0 1n 1n 4n 10n)
vb b 0 sin(0.9 0.9 100meg)
ra a 0 1k
rb b 0 1k

.control
tran 0.5n 20n
wrdata wrdata_pulse_sine.txt v(a) v(b)
quit
.endc
.end

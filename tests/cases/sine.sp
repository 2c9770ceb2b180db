sine into a resistor, for the raw reader tests
V1 a 0 sin(0 1 13.56meg)
R1 a 0 1k
.control
set num_threads=1
tran 1n 737.46n 0 1n
write sine.raw v(a) i(V1)
set filetype=ascii
write sine_ascii.raw v(a) i(V1)
.endc
.end

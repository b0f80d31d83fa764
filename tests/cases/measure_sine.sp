Two 1 GHz sines, b lagging a by a quarter period, written by wrdata
va a 0 sin(0 1 1g 0 0 0)
vb b 0 sin(0 1 1g 0 0 -90)
ra a 0 1k
rb b 0 1k

.control
set num_threads=1
tran 20p 3n 0 20p
set wr_vecnames
wrdata measure_sine_pair.txt v(a) v(b)
set wr_singlescale
wrdata measure_sine_single.txt v(a) v(b)
.endc
.end

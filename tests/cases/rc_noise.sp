rc noise source of known kt/c
.option sparse
vin in 0 dc 0 ac 1
r1 in out 100k
c1 out 0 1p
.control
set num_threads=1
noise v(out) vin dec 50 1 1e12
setplot noise1
write $outfile onoise_spectrum
.endc
.end

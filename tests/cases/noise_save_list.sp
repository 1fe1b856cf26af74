Noise with a save list that names no noise vector
V1 a 0 dc 0 ac 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
save v(b)
noise v(b) V1 dec 2 1k 10k
print v(b)
.endc
.end

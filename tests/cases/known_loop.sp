known loop: two poles, 50.6 degrees of margin by hand, probed at the load side of the break
G1 mid 0 load 0 1e-3
R1 mid 0 100k
C1 mid 0 1.5915u
G2 0 drive mid 0 1e-3
R2 drive 0 100k
C2 drive 0 159.15p
Cload load 0 10p

Vprobe load drive dc 0 ac 0
Iprobe 0 load dc 0 ac 0

.control
set num_threads=1
alter @Vprobe[acmag]=1
alter @Iprobe[acmag]=0
ac dec 50 1 10meg
wrdata loop_voltage_injection v(load) i(Vprobe)
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 50 1 10meg
wrdata loop_current_injection v(load) i(Vprobe)
.endc
.end

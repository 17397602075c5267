* known loop: transconductor driving an RC network, broken at its output
.param vinj=0 iinj=0

* TRANSCONDUCTOR AND ITS OUTPUT
Gm drive 0 sense 0 1m
Ro drive 0 30k
Co drive 0 2p

* BREAK
Vbrk load drive dc 0 ac {vinj}
Ibrk 0 load dc 0 ac {iinj}

* FEEDBACK NETWORK
Rf load mid 2k
Cmid mid 0 2p
Rs mid sense 2k
Cs sense 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

alterparam vinj=1
reset
ac dec 100 1k 100g
wrdata known_loop_voltage.txt v(drive) v(load) i(vbrk)

alterparam vinj=0
alterparam iinj=1
reset
ac dec 100 1k 100g
wrdata known_loop_current.txt v(drive) v(load) i(vbrk)
.endc
.end

differential rc pole, 1k and 1p a side, 1 v differential at 100 mhz
vinp inp 0 sin(0.9 0.5 100meg)
vinn inn 0 sin(0.9 -0.5 100meg)
rp inp outp 1k
rn inn outn 1k
cp outp 0 1p
cn outn 0 1p
.tran 0.1n 40n
.control
set num_threads=1
run
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata rc_pole.dat v(outp)-v(outn)
.endc
.end

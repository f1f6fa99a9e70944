Haylock channel, 242.1875 MHz, 64 held samples

.param fin=242.1875e6
.include channel.inc

* Every node, for the stress figure and the nets that the post reads
.control
save all
tran 5p 150n 0 5p
set filetype=binary
write stress.raw
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end

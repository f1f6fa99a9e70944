Haylock channel, 23.4375 MHz, 64 held samples

.param fin=23.4375e6
.include channel.inc

.control
save v(clk) v(outp) v(outn) v(srcp) v(srcn) v(vdd) i(vvdd)
tran 5p 150n 0 5p
meas tran idd avg i(vvdd) from=20n to=148n
meas tran vsupply avg v(vdd) from=20n to=148n
let power_mw = -idd * vsupply * 1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end

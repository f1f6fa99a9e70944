Haylock th_core track-mode bandwidth from coherent tones

.include ../build/netlist/th_core.spice
.include ../build/netlist/bias.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0
xbias iref pd vbp vbn vdd 0 bias

* Clock phases from sources through 50 ohm, one hold phase, then parked in track
vtrk trk_src 0 pwl(0 0 1.0n 0 1.03n {vdd})
vtrkb trkb_src 0 pwl(0 {vdd} 1.0n {vdd} 1.03n 0)
vhld hld_src 0 pwl(0 {vdd} 0.94n {vdd} 0.97n 0)
vhldb hldb_src 0 pwl(0 0 0.94n 0 0.97n {vdd})
rtrk trk_src trk 50
rtrkb trkb_src trkb 50
rhld hld_src hld 50
rhldb hldb_src hldb 50

* Nine tones of 4 mV a side through 50 ohm, each a whole number of cycles in the last 10 ns
bsrcp srcp 0 v = 0.2 + 4m*(sin(2*pi*0.1g*time) + sin(2*pi*0.5g*time) + sin(2*pi*1.0g*time) + sin(2*pi*1.3g*time)
+ + sin(2*pi*1.6g*time) + sin(2*pi*2.0g*time) + sin(2*pi*3.0g*time) + sin(2*pi*4.0g*time) + sin(2*pi*6.0g*time))
bsrcn srcn 0 v = 0.2 - 4m*(sin(2*pi*0.1g*time) + sin(2*pi*0.5g*time) + sin(2*pi*1.0g*time) + sin(2*pi*1.3g*time)
+ + sin(2*pi*1.6g*time) + sin(2*pi*2.0g*time) + sin(2*pi*3.0g*time) + sin(2*pi*4.0g*time) + sin(2*pi*6.0g*time))
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xcore vinp vinn outp outn trk trkb hld hldb vbp vbn vdd 0 th_core

* sub-ADC input and its wire
cloadp outp 0 170f
cloadn outn 0 170f

* n-well of each Mp, which the extraction of the core leaves out
cwellp outp 0 40f
cwelln outn 0 40f

.control
save v(outp) v(outn) v(srcp) v(srcn)
tran 2p 16n 0 2p
set wr_singlescale
set wr_vecnames
wrdata response.dat v(outp) v(outn) v(srcp) v(srcn)
.endc
.end

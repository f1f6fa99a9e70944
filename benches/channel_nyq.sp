Haylock channel, 242.1875 MHz, 64 held samples

.param fin=242.1875e6
.include channel.inc

* Every node for the stress figure, and the follower quantities that the post reads
.control
save all
save @n.xdut.xcore.xfp.xmi.nsg13_lv_pmos[vsat] @n.xdut.xcore.xfn.xmi.nsg13_lv_pmos[vsat]
save @n.xdut.xcore.xfp.xmk.nsg13_lv_nmos[vsat] @n.xdut.xcore.xfn.xmk.nsg13_lv_nmos[vsat]
save @n.xdut.xcore.xfp.xmn.nsg13_lv_nmos[ids] @n.xdut.xcore.xfn.xmn.nsg13_lv_nmos[ids]
tran 5p 150n 0 5p
set filetype=binary
write stress.raw
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end

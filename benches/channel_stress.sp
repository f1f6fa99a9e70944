Haylock channel, device stress with 1 ps steps, 242.1875 MHz full scale

.param fin=242.1875e6
.include channel.inc

* The clock edges kick the clock generator's nodes for a few picoseconds, which a 5 ps
* step does not resolve, so this run takes 1 ps steps over 16 held samples
.control
save all
tran 1p 36n 0 1p
set filetype=binary
write stress.raw
.endc
.end

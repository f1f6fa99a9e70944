Haylock model parameters: the sampling switch's Ron at the boosted Vgs that the channel gives

.include @HEADER@

* The Vgs polynomial in x = vin - 0.2 V, from the sampling deck's dc levels at the end of track
.param vgs0=@VGS0@ vgs1=@VGS1@ vgs2=@VGS2@

* The main switch of bootswitch, 40 um at L 0.15 um in eight fingers, its drain 1 mV above
* its source and its gate at the measured Vgs above the source
vsource s 0 0.2
vdrop d s 1m
bgate g 0 v = v(s) + vgs0 + vgs1*(v(s)-0.2) + vgs2*(v(s)-0.2)*(v(s)-0.2)
xsw d g s 0 sg13_lv_nmos w=40u l=0.15u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.control
set num_threads=1
dc vsource 0.04 0.36 0.01
let ron = 1m / abs(i(vdrop))
set wr_singlescale
set wr_vecnames
wrdata switch.dat v(s) ron
.endc
.end

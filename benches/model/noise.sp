Haylock model parameters: the followers' differential output noise with their inputs held

.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/netlist/follower.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0
xbias iref pd vbp vbn vdd 0 bias

* Each input held at mid-range on its Cs of four 112 fF units; the ties are noiseless
* and their pole sits far below the band
vhold hold 0 dc 0.2 ac 1
rtiep hold inp 1e9 noisy=0
rtien hold inn 1e9 noisy=0
xcsp1 inp 0 cap_cmim w=8.6u l=8.6u m=1
xcsp2 inp 0 cap_cmim w=8.6u l=8.6u m=1
xcsp3 inp 0 cap_cmim w=8.6u l=8.6u m=1
xcsp4 inp 0 cap_cmim w=8.6u l=8.6u m=1
xcsn1 inn 0 cap_cmim w=8.6u l=8.6u m=1
xcsn2 inn 0 cap_cmim w=8.6u l=8.6u m=1
xcsn3 inn 0 cap_cmim w=8.6u l=8.6u m=1
xcsn4 inn 0 cap_cmim w=8.6u l=8.6u m=1

xfp inp outp vbp vbn vdd 0 follower
xfn inn outn vbp vbn vdd 0 follower

* sub-ADC input and its wire, and the n-well estimate of each Mp
cloadp outp 0 170f
cloadn outn 0 170f
cwellp outp 0 40f
cwelln outn 0 40f

.control
set num_threads=1
noise v(outp,outn) vhold dec 20 1meg 5g
let noise_uvrms = onoise_total * 1e6
echo "follower_noise_uvrms = $&noise_uvrms"
.endc
.end

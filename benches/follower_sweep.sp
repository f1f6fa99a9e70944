Enhanced, plain and cascoded followers, HD3 against input frequency

.include ../build/netlist/follower.spice
.include ../build/netlist/bias.spice
.include reference_followers.inc

vvdd vdd 0 {vdd}
vpd pd 0 0

* Each pair has its own bias cell, as in the comparison bench
iref_e vdd iref_e 100u
iref_p vdd iref_p 100u
iref_c vdd iref_c 100u
xbias_e iref_e pd vbp_e vbn_e vdd 0 bias
xbias_p iref_p pd vbp_p vbn_p vdd 0 bias
xbias_c iref_c pd vbp_c vbn_c vdd 0 bias

* 0.5 Vpp differential through 50 ohm a side
vsrcp srcp 0 sin(0.2 0.125 23.4375meg)
vsrcn srcn 0 sin(0.2 -0.125 23.4375meg)

rsep srcp inp_e 50
rsen srcn inn_e 50
xep inp_e outp_e vbp_e vbn_e vdd 0 follower
xen inn_e outn_e vbp_e vbn_e vdd 0 follower
clep outp_e 0 170f
clen outn_e 0 170f

rspp srcp inp_p 50
rspn srcn inn_p 50
xpp inp_p outp_p vbp_p vdd 0 follower_plain
xpn inn_p outn_p vbp_p vdd 0 follower_plain
clpp outp_p 0 170f
clpn outn_p 0 170f

rscp srcp inp_c 50
rscn srcn inn_c 50
xcp inp_c outp_c cas vbp_c vbn_c vdd 0 follower_cascoded
xcn inn_c outn_c cas vbp_c vbn_c vdd 0 follower_cascoded
clcp outp_c 0 170f
clcn outn_c 0 170f
rcasp outp_c cas 100k
rcasn outn_c cas 100k
ccas cas 0 20p

.control
set pairs = ( e p c )
set tones = ( 23.4375 46.875 93.75 140.625 187.5 242.1875 )
save outp_e outn_e outp_p outn_p outp_c outn_c srcp srcn
let index = 0

* each tone: four periods, at least 5 ns, to settle, four recorded on a grid of 4096
foreach tone $tones
  let frequency = $tone * 1e6
  let record = 4 / frequency
  let settle = record
  if settle < 5e-9
    let settle = 5e-9
  end
  let step = record / 4096
  let stop = settle + record
  alter @vsrcp[sin] = [ 0.2 0.125 $&frequency ]
  alter @vsrcn[sin] = [ 0.2 -0.125 $&frequency ]
  tran $&step $&stop $&settle $&step
  linearize
  let phase = 2 * pi * frequency * (time - time[0])
  * the grid holds both ends of the window, so the last sample gets no weight
  let weight = unitvec(length(time))
  let last = length(time) - 1
  let weight[$&last] = 0
  foreach pair $pairs
    let out = v(outp_$pair) - v(outn_$pair)
    let h1 = sqrt(mean(weight*out*cos(phase))^2 + mean(weight*out*sin(phase))^2)
    let h3 = sqrt(mean(weight*out*cos(3*phase))^2 + mean(weight*out*sin(3*phase))^2)
    let hd3_{$pair}_$&index = 20 * log10(h3 / h1)
  end
  let tone_mhz_$&index = $tone
  print tone_mhz_$&index hd3_e_$&index hd3_p_$&index hd3_c_$&index
  let index = index + 1
end
.endc
.end

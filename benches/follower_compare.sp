Enhanced follower against plain and cascoded followers at the same Mi, Mp and load

.include ../build/netlist/follower.spice
.include ../build/netlist/bias.spice
.include reference_followers.inc

vvdd vdd 0 {vdd}
vpd pd 0 0

* Each pair has its own bias cell. Two pairs on one cell would see each other's
* even-order current through the bias lines.
iref_e vdd iref_e 100u
iref_p vdd iref_p 100u
iref_c vdd iref_c 100u
xbias_e iref_e pd vbp_e vbn_e vdd 0 bias
xbias_p iref_p pd vbp_p vbn_p vdd 0 bias
xbias_c iref_c pd vbp_c vbn_c vdd 0 bias

* Differential tone plus a step source in series, each zeroed by alter when unused
vsinp sinp 0 dc 0.2 ac 1 sin(0.2 0.125 242.1875meg)
vsinn sinn 0 dc 0.2 ac 1 180 sin(0.2 -0.125 242.1875meg)
vstepp srcp sinp pulse(0 0 1n 30p 30p 20n 40n)
vstepn srcn sinn pulse(0 0 1n 30p 30p 20n 40n)

* enhanced
rsep srcp inp_e 50
rsen srcn inn_e 50
xep inp_e outp_e vbp_e vbn_e vdd 0 follower
xen inn_e outn_e vbp_e vbn_e vdd 0 follower
clep outp_e 0 170f
clen outn_e 0 170f

* plain
rspp srcp inp_p 50
rspn srcn inn_p 50
xpp inp_p outp_p vbp_p vdd 0 follower_plain
xpn inn_p outn_p vbp_p vdd 0 follower_plain
clpp outp_p 0 170f
clpn outn_p 0 170f

* cascoded
rscp srcp inp_c 50
rscn srcn inn_c 50
xcp inp_c outp_c cas vbp_c vbn_c vdd 0 follower_cascoded
xcn inn_c outn_c cas vbp_c vbn_c vdd 0 follower_cascoded
clcp outp_c 0 170f
clcn outn_c 0 170f

* The cascode level is the pair's own output common mode, filtered far below the tones,
* so Mp's drain sits where the enhanced follower's d rests.
rcasp outp_c cas 100k
rcasn outn_c cas 100k
ccas cas 0 20p

* Enhanced and plain followers with an ideal current source in Mi's place, set in the
* control block to the enhanced follower's own Mi current. An ideal source is allowed here
* only as a bench-side reference for the comparison, and never stands in the IP.
iref_i vdd iref_i 100u
xbias_i iref_i pd vbp_i vbn_i vdd 0 bias
xreplica replica vbp_i vdd mi_replica
vreplica replica 0 0.45

* enhanced, ideal source
rseip srcp inp_ei 50
rsein srcn inn_ei 50
ieip vdd outp_ei 700u
iein vdd outn_ei 700u
xeip inp_ei outp_ei vbn_i vdd 0 follower_enhanced_sourceless
xein inn_ei outn_ei vbn_i vdd 0 follower_enhanced_sourceless
cleip outp_ei 0 170f
clein outn_ei 0 170f

* plain, ideal source
rspip srcp inp_pi 50
rspin srcn inn_pi 50
ipip vdd outp_pi 700u
ipin vdd outn_pi 700u
xpip inp_pi outp_pi vdd 0 follower_plain_sourceless
xpin inn_pi outn_pi vdd 0 follower_plain_sourceless
clpip outp_pi 0 170f
clpin outn_pi 0 170f

.control
set pairs = ( e p c )
set ideal_pairs = ( ei pi )

* Mi's current with its drain at the enhanced output's rest level, copied into the ideal sources
op
let rest = v(outp_e)
alter vreplica dc = $&rest
op
let ideal_source_ua = 1e6 * abs(i(vreplica))
let value = ideal_source_ua / 1e6
set ideal_source = "$&value"
alter ieip dc = $ideal_source
alter iein dc = $ideal_source
alter ipip dc = $ideal_source
alter ipin dc = $ideal_source
print ideal_source_ua

* input capacitance, and d against the output
save all
ac lin 1 242.1875meg 242.1875meg
foreach pair $pairs
  let y = (v(srcp) - v(inp_$pair)) / 50 / v(inp_$pair)
  let cin_{$pair}_ff = 1e15 * imag(y) / (2 * pi * 242.1875e6)
  let value = cin_{$pair}_ff
  set cin_$pair = "$&value"
end
let ratio = v(xep.d) / v(outp_e)
let d_ratio = mag(ratio)
let d_lag_deg = -180 / pi * ph(ratio)
print cin_e_ff cin_p_ff cin_c_ff d_ratio d_lag_deg

* 242.1875 MHz: four periods settle, four recorded on a grid of 4096
save outp_e outn_e outp_p outn_p outp_c outn_c outp_ei outn_ei outp_pi outn_pi srcp srcn xep.d
tran 4.032258p 33.032258n 16.516129n 4.032258p
linearize
let vsd_min = vecmin(v(outp_e) - v(xep.d))
let vsd_max = vecmax(v(outp_e) - v(xep.d))
print vsd_min vsd_max
let phase = 2 * pi * 242.1875e6 * (time - time[0])
* the grid holds both ends of the window, so the last sample gets no weight
let weight = unitvec(length(time))
let last = length(time) - 1
let weight[$&last] = 0
let source = v(srcp) - v(srcn)
let h_source = sqrt(mean(weight*source*cos(phase))^2 + mean(weight*source*sin(phase))^2)
foreach pair $pairs
  let out = v(outp_$pair) - v(outn_$pair)
  let h1 = sqrt(mean(weight*out*cos(phase))^2 + mean(weight*out*sin(phase))^2)
  let h3 = sqrt(mean(weight*out*cos(3*phase))^2 + mean(weight*out*sin(3*phase))^2)
  let gain_high_$pair = h1 / h_source
  let hd3_high_{$pair}_dbc = 20 * log10(h3 / h1)
  let value = hd3_high_{$pair}_dbc
  set hd3_$pair = "$&value"
end
print gain_high_e gain_high_p gain_high_c hd3_high_e_dbc hd3_high_p_dbc hd3_high_c_dbc
foreach pair $ideal_pairs
  let out = v(outp_$pair) - v(outn_$pair)
  let h1 = sqrt(mean(weight*out*cos(phase))^2 + mean(weight*out*sin(phase))^2)
  let h3 = sqrt(mean(weight*out*cos(3*phase))^2 + mean(weight*out*sin(3*phase))^2)
  let hd3_{$pair}_dbc = 20 * log10(h3 / h1)
end
let hd3_enhanced_ideal_dbc = hd3_ei_dbc
let hd3_plain_ideal_dbc = hd3_pi_dbc
let hd3_ideal_advantage_db = hd3_plain_ideal_dbc - hd3_enhanced_ideal_dbc
print hd3_enhanced_ideal_dbc hd3_plain_ideal_dbc hd3_ideal_advantage_db

* 23.4375 MHz: 5 ns settle, one period recorded on a grid of 4096
alter @vsinp[sin] = [ 0.2 0.125 23.4375meg ]
alter @vsinn[sin] = [ 0.2 -0.125 23.4375meg ]
tran 10.41667p 47.66667n 5n 10.41667p
linearize
let phase = 2 * pi * 23.4375e6 * (time - time[0])
let weight = unitvec(length(time))
let last = length(time) - 1
let weight[$&last] = 0
let source = v(srcp) - v(srcn)
let h_source = sqrt(mean(weight*source*cos(phase))^2 + mean(weight*source*sin(phase))^2)
foreach pair $pairs
  let out = v(outp_$pair) - v(outn_$pair)
  let h1 = sqrt(mean(weight*out*cos(phase))^2 + mean(weight*out*sin(phase))^2)
  let h3 = sqrt(mean(weight*out*cos(3*phase))^2 + mean(weight*out*sin(3*phase))^2)
  let gain_$pair = h1 / h_source
  let value = gain_$pair
  set gain_$pair = "$&value"
  let hd3_low_{$pair}_dbc = 20 * log10(h3 / h1)
end
print gain_e gain_p gain_c hd3_low_e_dbc hd3_low_p_dbc hd3_low_c_dbc

* Full-scale differential step, 0.075 to 0.325 V a side, with a 30 ps edge from 1 ns.
* The residue is read at the sub-ADC point, 0.95 ns after the edge, against the value
* 4 ns after it.
alter @vsinp[sin] = [ 0.2 0 23.4375meg ]
alter @vsinn[sin] = [ 0.2 0 23.4375meg ]
alter @vstepp[pulse] = [ -0.125 0.125 1n 30p 30p 20n 40n ]
alter @vstepn[pulse] = [ 0.125 -0.125 1n 30p 30p 20n 40n ]
tran 2p 5.2n 0 2p
foreach pair $pairs
  let out = v(outp_$pair) - v(outn_$pair)
  let step_subadc = 0
  let step_final = 1
  meas tran step_subadc find out at=1.965n
  meas tran step_final find out at=5.015n
  let step_residue_{$pair}_mv = 1e3 * abs(step_subadc - step_final)
end
print step_residue_e_mv step_residue_p_mv step_residue_c_mv

* advantages of the enhanced follower
* the better of the other two is min(a, b) = (a + b - |a - b|) / 2, or max for the gain
let hd3_advantage_db = ($hd3_p + $hd3_c - abs($hd3_p - $hd3_c)) / 2 - $hd3_e
let gain_ratio = 2 * $gain_e / ($gain_p + $gain_c + abs($gain_p - $gain_c))
let cin_advantage_ff = ($cin_p + $cin_c - abs($cin_p - $cin_c)) / 2 - $cin_e
print hd3_advantage_db gain_ratio cin_advantage_ff
.endc
.end

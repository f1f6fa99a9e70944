* haylock: the channel

.subckt haylock vinp vinn clk pd_clk pd_bias iref outp outn vdd vss
xclk clk pd_clk trk trkb hld hldb vdd vss clkgen
xbias iref pd_bias vbp vbn vdd vss bias
xcore vinp vinn outp outn trk trkb hld hldb vbp vbn vdd vss th_core

* Wire-load estimates between the blocks, clock and bias lines from their cells to the core
cwtrk trk vss 25f
cwtrkb trkb vss 25f
cwhld hld vss 25f
cwhldb hldb vss 25f
cwvbp vbp vss 20f
cwvbn vbn vss 20f

* n-well of each Mp to the substrate. Magic's extraction on this kit gives a well no
* capacitance, so this estimate stands in beside the extracted core.
cwellp outp vss 40f
cwelln outn vss 40f
.ends haylock

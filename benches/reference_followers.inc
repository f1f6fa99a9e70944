* Reference followers for the comparison testbench, not cells of the channel. Mi, Mp,
* Mn and Mk copy the follower cell's sizes and must follow them when it changes. Only
* nominal figures are read here, so Mk may stand as one device with m.

* plain PMOS follower, drain to ground
.subckt follower_plain in out vbp vdd vss
xmi1 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi2 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi3 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi4 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi5 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi6 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmp vss in out out sg13_lv_pmos w=120u l=0.13u ng=24 m=1 as=24.3p ad=22.8p ps=139.7u pd=129.1u
.ends follower_plain

* Cascoded follower: Mp's drain is held at a fixed voltage by the follower cell's own Mn
* and Mk, with Mn's gate on a fixed level (cas) in place of the output
.subckt follower_cascoded in out cas vbp vbn vdd vss
xmi1 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi2 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi3 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi4 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi5 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi6 out vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmp d in out out sg13_lv_pmos w=120u l=0.13u ng=24 m=1 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xmn vdd cas d vss sg13_lv_nmos w=160u l=0.3u ng=32 m=1 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xmk d vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 m=13 as=7.2p ad=5.7p ps=42.88u pd=32.28u
.ends follower_cascoded

* The enhanced and the plain follower with Mi taken out. The bench drives each output from an
* ideal current source in Mi's place. That source is a bench-side reference for the comparison
* and never stands in the IP: it shows each follower's own linearity without Mi's output
* conductance.
.subckt follower_enhanced_sourceless in out vbn vdd vss
xmp d in out out sg13_lv_pmos w=120u l=0.13u ng=24 m=1 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xmn vdd out d vss sg13_lv_nmos w=160u l=0.3u ng=32 m=1 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xmk d vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 m=13 as=7.2p ad=5.7p ps=42.88u pd=32.28u
.ends follower_enhanced_sourceless

.subckt follower_plain_sourceless in out vdd vss
xmp vss in out out sg13_lv_pmos w=120u l=0.13u ng=24 m=1 as=24.3p ad=22.8p ps=139.7u pd=129.1u
.ends follower_plain_sourceless

* Mi's six units alone, whose drain the bench holds at the enhanced follower's output level to
* read the current that the ideal sources copy
.subckt mi_replica drain vbp vdd
xmi1 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi2 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi3 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi4 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi5 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmi6 drain vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
.ends mi_replica

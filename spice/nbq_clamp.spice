* nbq_clamp
.subckt nbq_clamp a b vcm pdb vbn vbc vdd vss

* RELEASE DETECTOR
* A copy of the tail current (I/6 from vbn) against a reference of 2 I/15 mirrored from vbc, which
* is up as soon as the DAC conducts. hold stays high until the tails carry about 80% of their
* current, so the clamps let go once the tails and the loads that follow them are nearly settled.
* In power-down pdb sets hold high.
xmdr mirror vbc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp hold mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn hold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmset hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVE
* two inverters switch both halves of each gate rail to rail at one instant
xi1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n on holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p on holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSMISSION GATES
* lvt at 0.35 um, because at ss, 1.62 V and -20 C neither half of a standard gate conducts at 0.9 V.
* Sized to hold the residual wake-up current, about I(code) a side, within about 20 mV.
xna a on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa a holdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xnb b on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb b holdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
.ends nbq_clamp

* nbq_clamp
.subckt nbq_clamp a b lag vcm pdb vbn vbc vdd vss

* RELEASE DETECTOR
* A copy of the tail current (I/4 from vbn) against a reference of I/5, I/6 mirrored from vbc and
* scaled 6:5 in the PMOS mirror. vbc is up as soon as the DAC conducts, so hold stays high until the
* tails carry about 80% of their current. Every device has the finger of the diode it copies.
xmdr mirror vbc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmdp hold mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmdn hold vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* LATCH
* Once hold falls it is held low, so a code step that lets the vbc reference outrun vbn cannot
* close the clamps again. Only pd opens the latch, and pdb then sets hold high without a fight.
* The stack's last device takes its strength from vbn, so that with no tail current (supply coming up
* with pd low, or a reference that arrives late) the latch cannot hold off the clamps. It sinks about
* I(code), against a reference that can outrun the tails by about 0.6 I(code) at a step from 0 to 31.
xmset hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1 hold holdb latch vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 latch pdb stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3 stack vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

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

* LAG RESET
* The CMFB's lag capacitor is shorted while the node is clamped and for about 0.5 us after release,
* so that its gain stage starts from zero once the tails have settled, whatever the vcm pin did under
* the clamp current. Started at release, it integrated the tails' last 20% and overshot. The delay's
* inverters are 0.5 um long, since at 0.15 um they leaked about 26 nA each at ff_hot in power-down.
xrd on delayed vss sky130_fd_pr__res_high_po_0p35 l=600
xcd vss delayed vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi3n resetb delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p resetb delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl lag reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl lag resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nbq_clamp

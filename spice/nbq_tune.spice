* nbq_tune
.subckt nbq_tune itune vcm vbn vbc vtune pd vdd vss

* HALF-CELL REPLICA
* gate at vcm and half a tail, so xs sits where the cell sources sit
* Half of each device at the cell's current density gives the same source voltage for half the current.
xmr vdd vcm xs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrt xs vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* I(code)/3 sinks itune; two fingers of the vbc diode, since a third of a tail is no whole 15 um finger
xmrti xs vbc vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* DEGENERATION REPLICA
* diode at I(code)/3, so the triode copies see an overdrive that grows as sqrt(I(code))
xmrd itune itune xs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 10 kOhm to the gates of the four cells, which carries no DC and keeps itune a plain diode node
xrout itune vtune vss sky130_fd_pr__res_high_po_0p35 l=10

* POWER-DOWN
xmoff vtune pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nbq_tune

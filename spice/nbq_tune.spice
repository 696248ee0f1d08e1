* nbq_tune
.subckt nbq_tune itune vcm vbn vtune pd vdd vss

* HALF-CELL REPLICA
* gate at vcm and one tail, so xs sits where the cell sources sit
xmr vdd vcm xs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmrt xs vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* a third of a tail sinks itune; in two 10 um fingers, since a third of four 15 um fingers is no whole finger
xmrti xs vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* DEGENERATION REPLICA
* diode at I(code)/3, so the triode copies see an overdrive that grows as sqrt(I(code))
xmrd itune itune xs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 10 kOhm to the gates of the four cells, which carries no DC and keeps itune a plain diode node
xrout itune vtune vss sky130_fd_pr__res_high_po_0p35 l=10

* POWER-DOWN
xmoff vtune pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nbq_tune

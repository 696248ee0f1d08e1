* nbq_clamp
.subckt nbq_clamp a b vcm pd pdb vdd vss

* TRANSMISSION GATES
* minimum size, so the off switches add under 5 fF to the filter nodes
xna a pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa a pdb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb b pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb b pdb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nbq_clamp

* nbq_core
.subckt nbq_core inp inn outp outn vcm vbn vbp vbc vtune pdb ctla cfba ctlb cfbb vdd vss

* TRANSCONDUCTORS
* Gm1 input to A, Gm2 damping on A, Gm3 A to B, Gm4 B back to A with the sign inverted
xgm1 inp inn ap an ctla vbp vbn vtune vdd vss nbq_gm
xgm2 ap an an ap ctla vbp vbn vtune vdd vss nbq_gm
xgm3 ap an outp outn ctlb vbp vbn vtune vdd vss nbq_gm
xgm4 outp outn an ap ctla vbp vbn vtune vdd vss nbq_gm

* COMMON-MODE FEEDBACK
xcmfba ap an vcm cfba laga vbc pdb vdd vss nbq_cmfb
xcmfbb outp outn vcm cfbb lagb vbc pdb vdd vss nbq_cmfb

* CLAMPS
xclampa ap an laga vcm pdb vbn vbc vdd vss nbq_clamp
xclampb outp outn lagb vcm pdb vbn vbc vdd vss nbq_clamp

* CAPACITORS
* Each floating capacitor is split into antiparallel halves, top plate first, as drawn, so that the
* bottom-plate parasitic lands equally on both nodes. CA has 1 pF grounded a side besides, which gives
* node A the common-mode capacitance of its loop.
xcafa ap an sky130_fd_pr__cap_mim_m3_1 w=24.88 l=24.88
xcafb an ap sky130_fd_pr__cap_mim_m3_1 w=24.88 l=24.88
xcagp ap vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcagn an vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcba outp outn sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48
xcbb outn outp sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48
.ends nbq_core

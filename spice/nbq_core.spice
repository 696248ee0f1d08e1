* nbq_core
.subckt nbq_core inp inn outp outn vcm vbn vbp vbc vtune pd pdb ctla cfba ctlb cfbb vdd vss

* TRANSCONDUCTORS
* Gm1 input to A, Gm2 damping on A, Gm3 A to B, Gm4 B back to A with the sign inverted
xgm1 inp inn ap an ctla vbp vbn vtune vdd vss nbq_gm
xgm2 ap an an ap ctla vbp vbn vtune vdd vss nbq_gm
xgm3 ap an outp outn ctlb vbp vbn vtune vdd vss nbq_gm
xgm4 outp outn an ap ctla vbp vbn vtune vdd vss nbq_gm

* COMMON-MODE FEEDBACK
xcmfba ap an vcm cfba vbc pdb vdd vss nbq_cmfb
xcmfbb outp outn vcm cfbb vbc pdb vdd vss nbq_cmfb

* CLAMPS
xclampa ap an vcm pd pdb vdd vss nbq_clamp
xclampb outp outn vcm pd pdb vdd vss nbq_clamp

* CAPACITORS
* CA floating plus 1 pF grounded a side, which gives node A the common-mode capacitance of its loop
xcaf ap an sky130_fd_pr__cap_mim_m3_1 w=35.6 l=35.6
xcagp ap vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcagn an vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcb outp outn sky130_fd_pr__cap_mim_m3_1 w=37.45 l=37.45

* WIRE-LOAD ESTIMATES
cwinp inp vss 10f
cwinn inn vss 10f
cwap ap vss 20f
cwan an vss 20f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwctla ctla vss 20f
cwctlb ctlb vss 10f
cwvbn vbn vss 30f
cwvbp vbp vss 30f
cwvbc vbc vss 10f
cwvtune vtune vss 20f
.ends nbq_core

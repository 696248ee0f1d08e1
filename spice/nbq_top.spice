* nbq_top
.subckt nbq_top inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd vss
xcore inp inn outp outn vcm vbn vbp vbc vtune pdb ctla ctla ctlb ctlb vdd vss nbq_core
xbias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd vss nbq_bias
xtune itune vcm vbn vbc vtune pd vdd vss nbq_tune

* WIRE-LOAD ESTIMATES
* The three blocks are drawn apart, so the lines between them are estimated, about 150 um of met3 each.
cwvbn vbn vss 30f
cwvbp vbp vss 30f
cwvbc vbc vss 30f
cwvtune vtune vss 30f
cwpdb pdb vss 30f
cwitune itune vss 10f
.ends nbq_top

* nbq_bias
.subckt nbq_bias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd vss

* POWER-DOWN INVERTER
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
* The series switch opens the iref path in power-down, so the reference source stops at its compliance.
* It is wide so that it stays in triode at ss, 1.62 V and -20 C. A switch that saturates there fights the
* reference source, and the reference current then follows vdd into every bias.
xmsw iref pdb vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 20 units of 1/4, 0.5 uA each at 10 uA
xmref vref vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=2.9 as=2.9 pd=40.6 ps=40.6
xmrefoff vref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC
* base of 10 units and bits of 1, 2, 4, 8 and 16, so code 11 gives 21 units, I(code) = 10.5 uA
xmbase nbase vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.45 pd=20.3 ps=20.3
xsbase vbd pdb nbase vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit0 nbit0 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbit0 vbd code0 nbit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit1 nbit1 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsbit1 vbd code1 nbit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit2 nbit2 vref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsbit2 vbd code2 nbit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit3 nbit3 vref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsbit3 vbd code3 nbit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit4 nbit4 vref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xsbit4 vbd code4 nbit4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC DIODE
* I(code) in three units of the fixed load
xmpdac vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=3 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmpdoff vbd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN DIODE
* I(code) into a copy of one tail
xmpn vbn vbd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=3 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP DIODE
* A copy of one tail on vbn feeds the fixed-load diode, so the loads follow the tails at wake-up and
* no lead current is pushed through the clamps into the vcm pin. Each unit carries I(code)/3.
xmnl vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* The cascode holds the copy's drain at 0.13 to 0.21 V over the corners whatever vdd does, so that the
* fixed loads follow the tails with vdd and the common-mode loads carry little of the supply's change.
* Its gate is on vref, which leaves it 0.17 V at ss_cold and code 31, where vbp sits near 0.3 V.
xmnlc vbp vref vbpc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmpoff vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBC DIODE
* 2/3 I(code) into a copy of the CMFB tail, low VDSAT for headroom at ss_cold. It is fed from the DAC
* diode, so the CMFB holds the common mode while the tails come up and the clamp detector has its reference.
xmpc vbc vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcoff vbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TUNE CURRENT
* I(code)/3 for the degeneration replica
xmpt itune vbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends nbq_bias

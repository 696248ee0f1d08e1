* nbq_gm
.subckt nbq_gm inp inn outp outn ctl vbp vbn vtune vdd vss

* INPUT PAIR
* gm about 180 uS at 10.5 uA, so N is near 3.5 with the degeneration below
xmi1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmi2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* DEGENERATION
* triode, about 24 uS from vtune, a copy of the diode in nbq_tune
xmd sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TAILS
* one I(code) each; long and wide for VDSAT near 85 mV and low gds at 0.28 V. Fingers of 15 um, as in
* the vbn diode, because a mirror is exact only between devices of one finger width.
xmt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* FIXED LOADS
* two thirds of I(code), two units of the vbp diode, in fingers of 4 um as the diode has
xmf1a outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmf1b outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmf2a outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmf2b outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* COMMON-MODE LOADS
* one third of I(code), a copy of the CMFB diode; short to keep the ctl node light
xmc1 outp ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmc2 outn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends nbq_gm

* nbq_cmfb
.subckt nbq_cmfb outp outn vcm cmc lag vbc pdb vdd vss

* SENSE
* about 1.3 MOhm a side keeps the sense loss near 2.3% of Gm; drawn as a chain of equal segments
xrs1 outp sense vss sky130_fd_pr__res_high_po_0p35 l=1200
xrs2 outn sense vss sky130_fd_pr__res_high_po_0p35 l=1200
* Bypass MIM across each resistor, 0.2 pF, so the resistor parasitics put no pole into the loop.
* Each is split into antiparallel halves, top plate first, as drawn.
xcs1a outp sense sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs1b sense outp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs2a outn sense sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs2b sense outn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* ERROR PAIR
* weak inversion, 3.5 uA a side, for the most gm per current; it alone sets the loop's crossover
xme1 dsense sense st vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xme2 cmc vcm st vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmet st vbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* DIODE LOADS
* cmc sits on the vcm side, the copy of the common-mode loads
xmp1 dsense dsense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmp2 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* LAG FILTER
* The gain stage sees the sense node through a lowpass, so it adds loop gain at DC and none near the
* crossover. The pole sits near 34 kHz with the sense resistors' 0.65 MOhm counted, and the zero near
* 250 kHz at tt, a decade under the crossovers. We shortened the resistor rather than the capacitor,
* so that the capacitive divider against supply coupling and the kick compensation stay as they were.
xrf sense lag vss sky130_fd_pr__res_high_po_0p35 l=300
* The capacitor is returned to vcm, so that a step of the vcm pin reaches both inputs of the gain
* stage at once. The clamp shorts it until about 0.5 us after release.
xcf lag vcm sky130_fd_pr__cap_mim_m3_1 w=60 l=40

* GAIN STAGE
* A pair with a mirror load adds its whole output current to cmc. Its tail of 7/6 I(code) gives about
* 4.3 times the error pair's loop gain at DC, which holds loop_gm about 8% over its 0.15 uA/mV at tt.
* The mirror runs about 12% under the current density of the CMFB diode, so the two input devices
* see drain voltages a few mV apart.
xmg1 mirror lag gt vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmg2 cmc vcm gt vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* The tail gate follows vbc through about 0.5 us, so that the mirror keeps up as the stage wakes.
xrg vbc gtail vss sky130_fd_pr__res_high_po_0p35 l=600
* seven fingers of the vbc diode
xmgt gt gtail vss vss sky130_fd_pr__nfet_01v8 w=35 l=2 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* A code step moves gt, which kicks lag through xmg1's gate capacitance and leaves the slow loop a
* false error of about 1.5 mV. gtail moves the other way at the same pace, and 80 fF from it to lag
* returns most of the charge. Without it the output took 1.3 to 1.7 us to settle after a step from 0
* to 31, and with 0.1 pF the step back to 0 was overcorrected.
xcc lag gtail sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xmgd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmgo cmc mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* POWER-DOWN
xmoff cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nbq_cmfb

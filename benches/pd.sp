* pd
.include ../spice/nbq_core.spice
.include ../spice/nbq_top.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
vcmsource vcmsource 0 {vcm}
rcm vcmsource vcm 1k

* REFERENCE CURRENT
* The source gives out as its output reaches the supply, as a real mirror output does.
biref vddref irefsource i=10u*(1-exp(-(v(vddref)-v(irefsource))/0.05))
riref vddref irefsource 10meg
viref irefsource iref 0

* INPUT
vinp sourcep 0 {vcm}
vinn sourcen 0 {vcm}
rinp sourcep inp 5k
rinn sourcen inn 5k

* CODE 31 AND POWER-DOWN
vcode drivecode 0 pwl(0 0 1n {vdd})
rcode0 drivecode code0 1k
rcode1 drivecode code1 1k
rcode2 drivecode code2 1k
rcode3 drivecode code3 1k
rcode4 drivecode code4 1k
vpd drivepd 0 {vdd}
rpd drivepd pd 1k

* LOADS
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 nbq_top

.control
tran 10n 20u
meas tran supply avg i(vsup) from=15u to=20u
meas tran reference avg i(viref) from=15u to=20u
let ipd_na = -supply*1e9
let iref_na = abs(reference)*1e9
let ipd_total_na = ipd_na + iref_na
print ipd_na iref_na ipd_total_na
.endc

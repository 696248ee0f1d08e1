nunatak-biquad common-mode loop gains
.include ../spice/nbq_core.spice

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* SUPPLIES
vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
vcmsource vcmsource 0 {vcm}
rcm vcmsource vcm 1k

* REFERENCE CURRENT
biref vddref iref i=10u*(1-exp(-(v(vddref)-v(iref))/0.05))
riref vddref iref 10meg

* INPUT
vinp sourcep 0 {vcm}
vinn sourcen 0 {vcm}
rinp sourcep inp 5k
rinn sourcen inn 5k

* CODE AND POWER-DOWN
vcode0 drive0 0 {b0*vdd}
vcode1 drive1 0 {b1*vdd}
vcode2 drive2 0 {b2*vdd}
vcode3 drive3 0 {b3*vdd}
vcode4 drive4 0 {b4*vdd}
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
vpd drivepd 0 0
rpd drivepd pd 1k

* LOADS
cloadp outp 0 1p
cloadn outn 0 1p

* FILTER
xcore inp inn outp outn vcm vbn vbp vbc vtune pd pdb ctla cfba ctlb cfbb vdd 0 nbq_core
xbias iref code0 code1 code2 code3 code4 pd vbn vbp vbc itune pdb vdd 0 nbq_bias
xtune itune vcm vbn vtune pd vdd 0 nbq_tune

* PROBES
* Each probe keeps its loop closed at DC. The sources inject from the load side, ctl, so that
* T = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2)), with v = v(ctl) and i = i(vprobe), 1 for voltage and 2 for current injection.
vprobea ctla cfba dc 0 ac 0
iprobea 0 ctla dc 0 ac 0
vprobeb ctlb cfbb dc 0 ac 0
iprobeb 0 ctlb dc 0 ac 0

.control
save ctla ctlb vprobea#branch vprobeb#branch
foreach code 0 31
  alterparam code=$code
  reset
  foreach loop a b
    * VOLTAGE INJECTION
    alter vprobe$loop acmag=1
    ac dec 50 1k 1g
    alter vprobe$loop acmag=0
    set voltage = $curplot

    * CURRENT INJECTION
    alter iprobe$loop acmag=1
    ac dec 50 1k 1g
    alter iprobe$loop acmag=0

    * LOOP GAIN
    let v1 = {$voltage}.ctl$loop
    let i1 = {$voltage}.vprobe{$loop}#branch
    let v2 = ctl$loop
    let i2 = vprobe{$loop}#branch
    let gain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
    let gain_db = db(gain)
    let margin = 180+180/pi*cph(gain)
    let frequency_mhz = real(frequency)/1e6
    meas ac gain_{$loop}_code{$code}_db find gain_db at=1k
    meas ac ugf_{$loop}_code{$code}_mhz find frequency_mhz when gain_db=0
    meas ac pm_deg find margin when gain_db=0
  end
end
.endc
.end

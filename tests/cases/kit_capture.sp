* dfxtp_1 at one kit constraint entry on a pass/fail criterion, hand-written second simulation
* A whole clock cycle with D at its old level loads the prior Q from the DC solution. D then moves
* to the new level at tclk - tsu and back at tclk + thold, each edge a straight ramp over the full
* swing that lasts the 20-80% slew / 0.6. Where the two ramps overlap, D follows the one nearer the
* old level. The test fills in PDK_ROOT, NETLIST and the other upper-case words.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" SECTION
.include "NETLIST"
.temp TEMP
.option reltol=1e-6
.param vdd=VDD rampc=RAMPC rampd=RAMPD old=OLD tsu=TSU thold=THOLD tclk=TCLK
.param tprior=0.2n thigh={max(1n, 2*rampc)}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {tprior} 0 {tprior+rampc} {vdd} {tprior+rampc+thigh} {vdd} {tprior+2*rampc+thigh} 0
+ {tclk-rampc/2} 0 {tclk+rampc/2} {vdd})

* the pulse to the new level is the lower of its two ramps, in fractions of the supply
vnew new 0 pwl(0 0 {tclk-tsu-rampd/2} 0 {tclk-tsu+rampd/2} 1)
vback back 0 pwl(0 1 {tclk+thold-rampd/2} 1 {tclk+thold+rampd/2} 0)
bd d 0 v={vdd}*abs({old} - min(v(new), v(back)))

xff clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 0.5f

.control
set ngbehavior=hsa
tran 1p TSTOP 0 20p
meas tran qend find v(q) at=TSTOP
meas tran dnew find v(d) at=TCLK
echo "result $&qend $&dnew"
.endc
.end

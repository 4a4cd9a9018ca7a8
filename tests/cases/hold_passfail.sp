* dfxtp_1 hold on a pass/fail criterion, hand-written second simulation
* D rises 1 ns before the measured clock edge and falls at tclk + thold; both 10 ps (20-80%)
* ramps, Q loaded with 0.5 fF. The test fills in PDK_ROOT, NETLIST and the hold times of the loop.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
.option reltol=1e-6
.param vdd=1.8 ramp=16.6667p tprior=0.5n tclk=6n thold=1n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {tprior} 0 {tprior+ramp} {vdd} {tprior+2n} {vdd} {tprior+2n+ramp} 0
+ {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
vd d 0 pwl(0 0 {tclk-1n-ramp/2} 0 {tclk-1n+ramp/2} {vdd} {tclk+thold-ramp/2} {vdd} {tclk+thold+ramp/2} 0)
xff clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 0.5f

.control
set ngbehavior=hsa
foreach value THOLD_PASS THOLD_FAIL
  alterparam thold = $value
  reset
  tran 1p 9n 0 20p
  meas tran qend find v(q) at=9n
  echo "result $value $&qend"
end
.endc
.end

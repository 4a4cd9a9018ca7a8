* dfxtp_1 setup and hold together at 10% clock-to-Q push-out, hand-written second simulation
* The test fills in PDK_ROOT, NETLIST and PAIRS, the (tsu, th) pairs of the loop.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
.option reltol=1e-6
.param vdd=1.8 ramp=16.6667p tprior=0.5n tclk=6n tsu=1n th=1n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {tprior} 0 {tprior+ramp} {vdd} {tprior+2n} {vdd} {tprior+2n+ramp} 0
+ {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
vd d 0 pwl(0 0 {tclk-tsu-ramp/2} 0 {tclk-tsu+ramp/2} {vdd} {tclk+th-ramp/2} {vdd} {tclk+th+ramp/2} 0)
xff clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 0.5f

.control
set ngbehavior=hsa
* The pairs stand in one list, setup then hold, as ngspice can't index a vector of length 1.
* The list sits in the const plot, because each tran makes a new current plot.
setplot const
compose pairs values PAIRS
let index = 0
while index < length(pairs)
  let setup = pairs[index]
  let hold = pairs[index + 1]
  alterparam tsu = $&setup
  alterparam th = $&hold
  reset
  tran 1p 9n 0 20p
* Set the delay to 0 first, because a measure that fails (Q never rose) leaves no vector.
  let delay = 0
  meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=last
  meas tran qend find v(q) at=9n
  echo "result $&setup $&hold $&delay $&qend"
  let index = index + 2
end
.endc
.end

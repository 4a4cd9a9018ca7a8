* dlxtp_1 D to Q delay with GATE open, hand-written second simulation
* GATE is high throughout, D rises through 50% at 2 ns and falls at 4 ns.
* Ramps are 10 ps (20-80%) and Q is loaded with 0.5 fF.
* The test fills in PDK_ROOT and NETLIST.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
.option reltol=1e-6
.param vdd=1.8 ramp=16.6667p trise=2n tfall=4n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vgate gate 0 {vdd}
vd d 0 pwl(0 0 {trise-ramp/2} 0 {trise+ramp/2} {vdd} {tfall-ramp/2} {vdd} {tfall+ramp/2} 0)
xlatch d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cq q 0 0.5f

.control
set ngbehavior=hsa
tran 1p 6n 0 20p
meas tran trq when v(q)=0.9 rise=last
meas tran tfq when v(q)=0.9 fall=last
echo "result $&trq $&tfq"
.endc
.end

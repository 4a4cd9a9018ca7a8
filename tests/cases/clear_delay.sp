* dfrtp_4 RESET_B to Q delay and fall slew, hand-written second simulation
* D=1 is clocked in at 0.5 ns, CLK stays high, RESET_B falls through 50% at 4 ns.
* Ramps are 10 ps (20-80%) and Q is loaded with 0.5 fF.
* The test fills in PDK_ROOT and NETLIST.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
.option reltol=1e-6
.param vdd=1.8 ramp=16.6667p tclk=0.5n treset=4n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
vd d 0 {vdd}
vreset reset_b 0 pwl(0 {vdd} {treset-ramp/2} {vdd} {treset+ramp/2} 0)
xff clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cq q 0 0.5f

.control
set ngbehavior=hsa
tran 1p 6n 0 20p
meas tran qhigh find v(q) at=3.9n
meas tran tq when v(q)=0.9 fall=last
meas tran t80 when v(q)=1.44 fall=last
meas tran t20 when v(q)=0.36 fall=last
echo "result $&qhigh $&tq $&t80 $&t20"
.endc
.end

* xor2_1 pin B capacitance with A at 0, hand-written second simulation
* B is a pulse of 41.8543267 ps slew (20-80%). With slew_derate 1 the full-swing
* ramp is slew / 0.6 = 69.7572111 ps, and its 50% points are placed at 1 ns (rise)
* and 3 ns (fall), so the ramps run 0.965121394-1.034878606 ns and
* 2.965121394-3.034878606 ns. We integrate the current of vb over 0.5-2.5 ns and
* 2.5-4.5 ns, which hold one whole edge each and start and end with B flat.
* X is loaded with 0.5 fF. The test fills in PDK_ROOT and NETLIST.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
.option reltol=1e-6 trtol=1

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 0
vb b 0 pwl(0 0 0.965121394n 0 1.034878606n 1.8 2.965121394n 1.8 3.034878606n 0)
xgate a b vgnd vnb vpb vpwr x sky130_fd_sc_hd__xor2_1
cx x 0 0.5f

.control
set ngbehavior=hsa
tran 1p 5n 0 20p
meas tran qrise integ i(vb) from=0.5n to=2.5n
meas tran qfall integ i(vb) from=2.5n to=4.5n
echo "result $&qrise $&qfall"
.endc
.end

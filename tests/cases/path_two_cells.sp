* two-cell path _3_/Q -> _4_ buf_1 -> _5_ inv_1 -> _6_/D at tt_025C_1v80, hand-written
* The clock is a 0.1 ns (20-80%) ramp, so the full swing takes 0.1 / 0.6 = 166.667 ps and
* the 50% points sit at 1 ns and 4 ns. D of the launch flop rises at 2.5 ns, so Q is low
* after the first edge and rises at the second. The arrival is Y's 50% fall after the
* second clock edge. The test fills in PDK_ROOT and NETLISTS.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLISTS/sky130_fd_sc_hd__dfxtp_1.spice"
.include "NETLISTS/sky130_fd_sc_hd__buf_1.spice"
.include "NETLISTS/sky130_fd_sc_hd__inv_1.spice"
.temp 25
.option reltol=1e-6 trtol=1

vdd vdd 0 1.8
vss vss 0 0
vclk clk 0 pwl(0 0 0.916667n 0 1.083333n 1.8 2.416667n 1.8 2.583333n 0 3.916667n 0 4.083333n 1.8)
vd d 0 pwl(0 0 2.45n 0 2.55n 1.8)

* launch flop, the two cells, and the capture flop as the load on Y
xlaunch clk d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
xbuf q vss vss vdd vdd x sky130_fd_sc_hd__buf_1
xinv x vss vss vdd vdd y sky130_fd_sc_hd__inv_1
xcapture clk y vss vss vdd vdd qc sky130_fd_sc_hd__dfxtp_1

.tran 1p 5n 0 10p
.meas tran clock when v(clk)=0.9 rise=2
.meas tran data when v(y)=0.9 fall=1 td=3.9n
.meas tran arrival param='data-clock'
.end

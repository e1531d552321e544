* second review case 5, return gain of the constant-gm loop broken at the M5 drain, SKY130 tt 27 C
* ngspice -b -D num_threads=1 second_review_case5_return_sky130.sp with PDK_ROOT set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
ik vdd inj 1u

* LOOP WITH RBIAS
vin1 inj ng1 0
xm5a ng1 ng1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xm10a pg1 ng1 src1 0 sky130_fd_pr__nfet_01v8 w=16 l=1
xp5a ret1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xp10a pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
vret1 ret1 0 0.6
rbias src1 0 5k

* SAME LOOP, RBIAS SHORTED FOR SIGNALS AT ITS DC VOLTAGE
fcopy vdd ng2 vin1 1
xm5b ng2 ng2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xm10b pg2 ng2 src2 0 sky130_fd_pr__nfet_01v8 w=16 l=1
xp5b ret2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xp10b pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
vret2 ret2 0 0.6
vsrc src2 0 0.0885

.control
dc ik 1u 40u 0.1u
let ratio = i(vret1)/i(vin1)
let gain_dc = deriv(i(vret1))/deriv(i(vin1))
let gain_hf = deriv(i(vret2))/deriv(i(vin1))
meas dc i_loop find i(vin1) when ratio=1
meas dc return_dc find gain_dc when ratio=1
meas dc return_hf find gain_hf when ratio=1
.endc
.end

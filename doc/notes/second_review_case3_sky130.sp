* second review case 3, resting voltage of a floating OTA output in power-down, SKY130
* ngspice -b -D num_threads=1 second_review_case3_sky130.sp with PDK_ROOT set
* the other rows of the note change the .lib corner, .temp and vsup
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85
.option gmin=1e-15
.param vsup=1.8

* Power-down gates: NMOS at VSS, PMOS and CMFB control at VDD. The summing node is taken at VSS.
vdd vdd 0 {vsup}

* FLOATING OUTPUT
xtail tail 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
xpair dn 0 tail 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=161 ps=161
xncas out 0 dn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xpcas out vdd up vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xload up vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81

* OUTPUT HELD AT MID-SUPPLY, FOR THE NET LEAKAGE
vforce out2 0 0.9
xtail2 tail2 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
xpair2 dn2 0 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=161 ps=161
xncas2 out2 0 dn2 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xpcas2 out2 vdd up2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81
xload2 up2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81

.control
op
print v(out) i(vforce)
.endc
.end

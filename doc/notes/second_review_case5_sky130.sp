* second review case 5, constant-gm loop with an external RBIAS and pin capacitance, SKY130 tt 27 C
* ngspice -b -D num_threads=1 second_review_case5_sky130.sp with PDK_ROOT set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param cpin=10p ccomp=1f

vdd vdd 0 1.8

* LOOP, (W/L)10 = 4 (W/L)5
xm5 ng ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xm10 pg ng src 0 sky130_fd_pr__nfet_01v8 w=16 l=1
xp5 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xp10 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1

* RBIAS PIN
rbias src 0 5k
cpin src 0 {cpin}

* LOOP COMPENSATION
ccomp pg vdd {ccomp}

* KICK
ikick ng 0 pulse(0 2u 100n 1n 1n 10n 1)

.nodeset v(ng)=0.6 v(pg)=1.0
.control
foreach cc 1f 3p
  foreach c 1p 2p 3p 5p 10p
    alterparam cpin=$c
    alterparam ccomp=$cc
    reset
    tran 0.5n 3u
    meas tran hi max i(vdd) from=2u to=3u
    meas tran lo min i(vdd) from=2u to=3u
    echo "RESULT ccomp $cc cpin $c idd_range $&hi $&lo"
  end
end
.endc
.end

* second review case 1, VGS of the sg13_lv input pair and booster over temperature
* run beside a copy of the kit ngspice .spiceinit with PDK=ihp-sg13g2 and PDK_ROOT set
* ngspice -b -D num_threads=1 second_review_case1_sg13.sp, then again with mos_ff in place of mos_ss
.lib cornerMOSlv.lib mos_ss

* INPUT PAIR DEVICE
vdp dp 0 0.2
vgp gp 0 0.5
xmp dp gp 0 0 sg13_lv_nmos w=40u l=0.25u ng=8

* BOOSTER DEVICE, ASSUMED SIZE
vdb db 0 0.3
vgb gb 0 0.5
xmb db gb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

.control
foreach t -40 27 85
  option temp=$t
  echo "TEMP $t"
  dc vgb 0.1 0.9 1m
  meas dc vgs_boost_10 find v(gb) when i(vdb)=-10u
  dc vgp 0.2 0.9 1m
  meas dc vgs_pair_80 find v(gp) when i(vdp)=-80u
  meas dc vgs_pair_120 find v(gp) when i(vdp)=-120u
  meas dc vgs_pair_160 find v(gp) when i(vdp)=-160u
  let vg = vgs_pair_120
  alter vgp dc = vg
  op
  print @n.xmp.nsg13_lv_nmos[ids] @n.xmp.nsg13_lv_nmos[vdss] @n.xmp.nsg13_lv_nmos[gm] @n.xmp.nsg13_lv_nmos[vth]
end
.endc
.end

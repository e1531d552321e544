* IHP OTA load, sg13_lv_pmos at L = 0.5 um carrying 140 uA with 0.3 V across it
* run beside a copy of the kit's ngspice .spiceinit with PDK=ihp-sg13g2 and PDK_ROOT set:
* ngspice -b load_sizing_sg13.sp
.lib cornerMOSlv.lib mos_tt
.param wtot=64u
Vdd s 0 1.2
Vg g 0 0.5
Vd d 0 0.9
xm d g s s sg13_lv_pmos w={wtot} l=0.5u ng=1

.control
set num_threads=1
foreach w 48u 64u 96u
  foreach t 27 85
    alterparam wtot=$w
    reset
    option temp=$t
    dc Vg 1.1 0.0 -0.001
    meas dc vg_at when i(Vd)=140u
    let vg_keep = vg_at
    set vg = "$&vg_keep"
    alter Vg dc = $vg
    op
    let vsg = 1.2 - v(g)
    let gm = @n.xm.nsg13_lv_pmos[gm]
    let gm_id = gm / 140u
    let gm_ro = gm / @n.xm.nsg13_lv_pmos[gds]
    let vdsat = @n.xm.nsg13_lv_pmos[vdss]
    echo "W $w T $t vsg $&vsg vdsat $&vdsat gm_id $&gm_id gm_ro $&gm_ro"
  end
end
.endc
.end

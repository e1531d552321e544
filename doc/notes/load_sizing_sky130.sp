* SKY130 OTA load, pfet_01v8 at L = 0.5 um carrying 140 uA with 0.35 V across it
* ngspice -b load_sizing_sky130.sp with PDK_ROOT set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wtot=48
Vdd s 0 1.8
Vg g 0 1.0
Vd d 0 1.45
xm d g s s sky130_fd_pr__pfet_01v8 w={wtot} l=0.5

.control
set num_threads=1
foreach w 32 48 64
  foreach t 27 85
    alterparam wtot=$w
    reset
    option temp=$t
    dc Vg 1.6 0.4 -0.001
    meas dc vg_at when i(Vd)=140u
    let vg_keep = vg_at
    set vg = "$&vg_keep"
    alter Vg dc = $vg
    op
    let vsg = 1.8 - v(g)
    let gm = @m.xm.msky130_fd_pr__pfet_01v8[gm]
    let gm_id = gm / 140u
    let gm_ro = gm / @m.xm.msky130_fd_pr__pfet_01v8[gds]
    let vdsat = @m.xm.msky130_fd_pr__pfet_01v8[vdsat]
    echo "W $w T $t vsg $&vsg vdsat $&vdsat gm_id $&gm_id gm_ro $&gm_ro"
  end
end
.endc
.end

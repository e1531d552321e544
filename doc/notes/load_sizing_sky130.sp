* SKY130 OTA load, pfet_01v8 fingers of W = 3 um, L = 0.5 um, carrying 140 uA with 0.35 V across it
* run beside a .spiceinit from satin_loom.sizing.spice.spiceinit (ngbehavior=hsa), with PDK_ROOT set:
* ngspice -b load_sizing_sky130.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param fingers=16
Vdd s 0 1.8
Vg g 0 1.0
Vd d 0 1.45

* Every finger has the junctions of a finger inside a shared-diffusion row (0.28 um between
* gates), as in the gm/Id tables.
xm d g s s sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.42 as=0.42 pd=3.28 ps=3.28 m={fingers}

.control
set num_threads=1
foreach n 11 16 21
  foreach t 27 85
    alterparam fingers=$n
    reset
    option temp=$t
    dc Vg 1.6 0.4 -0.001
    meas dc vg_at when i(Vd)=140u
    let vg_keep = vg_at
    set vg = "$&vg_keep"
    alter Vg dc = $vg
    op
    let width = 3 * $n
    let vsg = 1.8 - v(g)
    let gm = @m.xm.msky130_fd_pr__pfet_01v8[gm]
    let gm_id = gm / 140u
    let gm_ro = gm / @m.xm.msky130_fd_pr__pfet_01v8[gds]
    let vdsat = @m.xm.msky130_fd_pr__pfet_01v8[vdsat]
    echo "fingers $n W $&width T $t vsg $&vsg vdsat $&vdsat gm_id $&gm_id gm_ro $&gm_ro"
  end
end
.endc
.end

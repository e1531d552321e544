* IHP OTA load, sg13_lv_pmos fingers of w = 4 um, l = 0.5 um, carrying 140 uA with 0.3 V across it
* run beside a .spiceinit from satin_loom.sizing.spice.spiceinit (it loads the kit's OSDI models),
* with PDK_ROOT set: ngspice -b load_sizing_sg13.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param fingers=16
Vdd s 0 1.2
Vg g 0 0.5
Vd d 0 0.9

* Every finger has the junctions of a finger inside a shared-diffusion row (0.38 um between
* gates), as in the gm/Id tables. The kit's own ng = 1 junctions are those of a row end.
xm d g s s sg13_lv_pmos w=4u l=0.5u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u m={fingers}

.control
set num_threads=1
foreach n 12 16 24
  foreach t 27 85
    alterparam fingers=$n
    reset
    option temp=$t
    dc Vg 1.1 0.0 -0.001
    meas dc vg_at when i(Vd)=140u
    let vg_keep = vg_at
    set vg = "$&vg_keep"
    alter Vg dc = $vg
    op
    let width = 4 * $n
    let vsg = 1.2 - v(g)
    let gm = @n.xm.nsg13_lv_pmos[gm]
    let gm_id = gm / 140u
    let gm_ro = gm / @n.xm.nsg13_lv_pmos[gds]
    let vdsat = @n.xm.nsg13_lv_pmos[vdss]
    echo "fingers $n W $&width T $t vsg $&vsg vdsat $&vdsat gm_id $&gm_id gm_ro $&gm_ro"
  end
end
.endc
.end

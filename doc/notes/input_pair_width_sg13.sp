* IHP input pair, gm and gate capacitance against finger width at 115 uA, L = 0.25 um, 16 fingers
* run beside a copy of the kit's ngspice .spiceinit with PDK=ihp-sg13g2 and PDK_ROOT set:
* ngspice -b input_pair_width_sg13.sp
.lib cornerMOSlv.lib mos_tt
.param wf=2.5u
Vcm cm 0 0.55
Vd d 0 0.75
Vg g cm 0 ac 1
I1 s 0 115u
Cs s 0 1
xm d g s 0 sg13_lv_nmos w={wf} l=0.25u ng=1 m=16

.control
set num_threads=1
foreach wf 2.5u 3.75u 5u
  foreach t 27 85
    alterparam wf=$wf
    reset
    option temp=$t
    op
    let gm_ms = @n.xm.nsg13_lv_nmos[gm] * 1e3
    set gm = "$&gm_ms"
    ac lin 1 1meg 1meg
    let cgg_ff = -imag(i(Vg)) / (2 * pi * 1e6) * 1e15
    echo "W $wf T $t gm_ms $gm cgg_ff $&cgg_ff"
  end
end
.endc
.end

* SKY130 input pair, gm and gate capacitance at 115 uA, nfet_01v8_lvt 16 x 5 um, L = 0.35 um
* ngspice -b input_pair_cgg_sky130.sp with PDK_ROOT set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Vcm cm 0 0.8
Vd d 0 1.1
Vg g cm 0 ac 1
I1 s 0 115u
Cs s 0 1
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16

.control
set num_threads=1
op
let gm_ms = @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
set gm = "$&gm_ms"
ac lin 1 1meg 1meg
let cgg_ff = -imag(i(Vg)) / (2 * pi * 1e6) * 1e15
echo "gm_ms $gm cgg_ff $&cgg_ff"
.endc
.end

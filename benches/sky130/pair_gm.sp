* Input pair transconductance at the settling budget's current, 115 uA a side
.param vcmi=0.8 vdrain=1.1 itail=230u
.csparam itail=230u

Vcm cm 0 {vcmi}
Vid ga cm 0
Egb gb cm ga cm -1
Vdrain drain 0 {vdrain}
Vda drain da 0
Vdb drain db 0
Itail s 0 {itail}
xdut ga gb da db s 0 pair_input_sky130

.control
dc Vid -1m 1m 1m
let idiff = i(Vda) - i(Vdb)
let gm = (idiff[2] - idiff[0]) / 2m / 2
let gm_ms = gm * 1e3
let gm_id = gm / (itail / 2)
let vgs_mv = (v(cm)[1] - v(s)[1]) * 1e3
echo "gm_ms = $&gm_ms"
echo "gm_id = $&gm_id"
echo "vgs_mv = $&vgs_mv"
.endc
.end

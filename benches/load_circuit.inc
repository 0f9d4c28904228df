* ldo behind its supply, reference and enable source impedances, for the load benches; each bench adds iload
vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k

.nodeset v(vout)=1.4

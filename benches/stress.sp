* ldo device voltages over EN low for a time off, then high, with the load on
.include ../spice/ldo.spice

.param iload=10m off=2u
.param rload={iload > 0 ? 1.4 / iload : 1e12}
.csparam off={off}

vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ven ens 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 {1u + off} 0 {1.001u + off} {vdd})
ren ens en 1k
rload vout 0 {rload}

.nodeset v(vout)=1.4

.control
* the run goes on 10 us after EN returns, and VOUT is read 0.1 us before its end, off the run's last point
let run_end = 11u + off
let read_end = 10.9u + off
set run_end = "$&run_end"
set read_end = "$&read_end"
tran 5n $run_end 0 50n

meas tran vout_before find v(vout) at=0.99u
meas tran vout_end find v(vout) at=$read_end
print vout_before vout_end

* a regulator parked away from 1.4 V before EN falls or after it returns ran another sequence
* an if on a missing vector takes its else branch with only a warning, so the error is raised there
if abs(vout_before - 1.4) <= 0.07
else
  echo "Error: VOUT before EN falls is not at the designed operating point"
end
if abs(vout_end - 1.4) <= 0.07
else
  echo "Error: VOUT 10 us after EN returns is not at the designed operating point"
end
.endc

.include measure_stress.inc

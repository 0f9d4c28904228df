* ldo output noise at 10 mA, 10 Hz to 10 MHz
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 dc {vdd} ac 1
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren vd en 1k
iload vout 0 {iload}

.nodeset v(vout)=1.4

.control
* operating point check
op
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end

* noise at vout
* the bench's own 10 kOhm on vref is part of the figure, as it is of every bench
noise v(vout) vsup dec 20 10 10meg
setplot noise1
* meas does not run on a noise plot; 20 points a decade from 10 Hz put 1 kHz at index 40 and 1 MHz at index 100
if abs(frequency[40] - 1k) > 1 or abs(frequency[100] - 1meg) > 1k
  echo "Error: the noise sweep does not hold 1 kHz and 1 MHz where they are read"
end
let noise_1khz_nv = onoise_spectrum[40] * 1e9
let noise_1mhz_nv = onoise_spectrum[100] * 1e9
print noise_1khz_nv noise_1mhz_nv
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc

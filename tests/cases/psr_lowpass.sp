* synthetic supply rejection: a low-pass whose worst point is the 10 kHz band edge
.param rseries=10k cshunt=10n

vsupply vd 0 dc 0 ac 1
rseries vd vout {rseries}
cshunt vout 0 {cshunt}

.control
ac dec 40 1k 1g
.endc

.include ../../benches/measure_psr.inc

.end

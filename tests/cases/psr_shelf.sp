* synthetic supply rejection: a shelf whose gain rises through the 10 MHz band edge
.param rtop=9k rbottom=1k ctop=5.6p

vsupply vd 0 dc 0 ac 1
rtop vd vout {rtop}
ctop vd vout {ctop}
rbottom vout 0 {rbottom}

.control
ac dec 40 1k 1g
.endc

.include ../../benches/measure_psr.inc

.end

* supply rejection from vd to vout, read on the ac sweep that the including deck has run
.control
* a failed meas keeps an earlier value, so every result is cleared first
unlet psr psr_db psr_1mhz_db psr_hf_db psr_band_db psr_hf_band_db psr_10k_db psr_10meg_db psr_200meg_db

let psr = db(v(vout) / v(vd))

* band windows and their edges
* a log sweep can put an edge a rounding error outside its window (10 MHz lands above 10meg),
* so each window reaches past its edges and each edge is also read with at= and folded in
meas ac psr_band_db max psr from=9.99k to=10.01meg
meas ac psr_hf_band_db max psr from=9.99meg to=200.2meg
meas ac psr_10k_db find psr at=10k
meas ac psr_10meg_db find psr at=10meg
meas ac psr_200meg_db find psr at=200meg
meas ac psr_1mhz_db find psr at=1meg

* worst of window and edges
* the fold is arithmetic because an if on a missing vector takes its else branch with only a warning,
* while a missing operand here voids the let and leaves the figure unprinted
define larger(first, second) (first + second + abs(first - second)) / 2
let psr_db = larger(larger(psr_band_db, psr_10k_db), psr_10meg_db)
let psr_hf_db = larger(larger(psr_hf_band_db, psr_10meg_db), psr_200meg_db)

print psr_db psr_1mhz_db psr_hf_db
.endc

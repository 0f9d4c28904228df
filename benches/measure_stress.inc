* every transistor's terminals and every node's voltage over the transient that the including deck has run,
* for scripts/device_voltage.py

* integration
* the peaks last a few to 50 ns after the enable edges: the trapezoidal rule rings there and reads them high, and
* Gear at the default trtol and reltol steps over some of them and read one 0.1 V low; at trtol=0.3 and reltol=1e-5
* Gear reads within 2.5 mV of both rules at 0.1 ns steps (doc/failures.rst, Transistors beyond 1.95 V with EN low and on enable)
.option method=gear trtol=0.3 reltol=1e-5

.control
listing e > stress_listing.txt
write stress.raw
.endc

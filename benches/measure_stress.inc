* every transistor's terminals and every node's voltage over the transient that the including deck has run,
* for scripts/device_voltage.py
.control
listing e > stress_listing.txt
write stress.raw
.endc

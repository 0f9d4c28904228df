* ldo load release with the drain current of each pass section, the slow gate and the gs clamp's replica drain, schematic only
.control
* saved ahead of the run in release.sp
save @m.xdut.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloops.xslow.xm1.msky130_fd_pr__pfet_01v8[id]
save v(xdut.xloops.gs) v(xdut.xloops.xea.dc)
.endc

.include release.sp

.control
* drain currents, in mA
let fast_ma = @m.xdut.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id] * 1000
let slow_ma = @m.xdut.xloops.xslow.xm1.msky130_fd_pr__pfet_01v8[id] * 1000

meas tran fast_ma_before find fast_ma at=10.99u
meas tran slow_ma_before find slow_ma at=10.99u
meas tran fast_ma_100n find fast_ma at=11.1u
meas tran slow_ma_100n find slow_ma at=11.1u
meas tran fast_ma_1u find fast_ma at=12u
meas tran slow_ma_1u find slow_ma at=12u
meas tran fast_ma_3u find fast_ma at=14u
meas tran slow_ma_3u find slow_ma at=14u
meas tran fast_ma_10u find fast_ma at=21u
meas tran slow_ma_10u find slow_ma at=21u
meas tran fast_ma_30u find fast_ma at=41u
meas tran slow_ma_30u find slow_ma at=41u
.endc

.control
* how far the error amplifier winds gs up while VOUT is over 1.4 V after the release, and whether the clamp
* acted: its replica drain rests near vdd and falls once the slow section's current is under the clamp's trip
meas tran gs_before find v(xdut.xloops.gs) at=10.99u
meas tran gs_peak max v(xdut.xloops.gs) from=11u to=14u
meas tran gs_1u find v(xdut.xloops.gs) at=12u
meas tran gs_30u find v(xdut.xloops.gs) at=41u
meas tran clamp_dc_low min v(xdut.xloops.xea.dc) from=11u to=14u
meas tran slow_ma_low min slow_ma from=11.2u to=12u
let slow_ua_low = slow_ma_low * 1000
print slow_ua_low
.endc

* ldo load release with the drain current of each pass section, schematic only
.control
* saved ahead of the run in release.sp
save @m.xdut.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xloops.xslow.xm1.msky130_fd_pr__pfet_01v8[id]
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

* return ratio t by Tian's method at the probe pair tian_vprobe (from tian_input to tian_return) and tian_iprobe,
* over ac $tian_sweep
.control
ac $tian_sweep
set tian_voltage_plot = $curplot
let tv = -v($tian_return) / v($tian_input)

alter $tian_vprobe acmag = 0
alter $tian_iprobe acmag = 1
ac $tian_sweep
let iin = -i($tian_vprobe)
let ti = (1 - iin) / iin
let t = ({$tian_voltage_plot}.tv * ti - 1) / ({$tian_voltage_plot}.tv + ti + 2)

* probes back as declared, for the next loop in the deck
alter $tian_vprobe acmag = 1
alter $tian_iprobe acmag = 0
.endc

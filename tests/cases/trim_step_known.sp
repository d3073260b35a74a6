Trim step arithmetic on known end codes and nominal VREF
* the deck's two passes through the measurement, with the VREFs typed in
.control
set num_threads=1
let ts_v0 = 0.5529
let ts_v31 = 0.6486
let ts_vnom = 0
.include ../../benches/trim_step_measure.ctl
echo "picked code $&ts_knom"
let ts_vnom = 0.5992
.include ../../benches/trim_step_measure.ctl
.endc
.end

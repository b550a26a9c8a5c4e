convert_idle : one conversion after 1 ms of tracking
* ------------------------------------------------------------------------------
* convert_idle.sp : whole converter after a long idle
* ------------------------------------------------------------------------------
* The converter tracks for 1 ms before START, so every node that floats
* while tracking has time to drift on its junctions' leakage.

.param period  = {1 / 480k}
.param t_reset = {2 * period}
.param t_start = {480.25 * period}

.include converter_rig.sp

vdd vdd 0 {vdd}

.end

* lapwing-sar sampling switch time constant
* On-resistance of each drawn switch at the top of one side's range (0.325 V), with the gate
* at the bottom of the VDDS window, times the DAC's 600 fF, as make sizing defines tau_samp.
* A step through the channel bench's 50 ohm source would add that source's 30 ps to the
* switch's own time constant.

VGATE gate 0 1.12
VINP inp 0 0.325
VINN inn 0 0.325
VTOPP topp 0 0.324
VTOPN topn 0 0.324
XSW 0 gate inp inn topp topn lapwing_sampler

.control
op
let ron_p = 1m / abs(i(vtopp))
let ron_n = 1m / abs(i(vtopn))
let tau_ns = max(ron_p, ron_n) * 600f * 1e9
let ron_p_ohm = ron_p
let ron_n_ohm = ron_n
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "tau_ns = $&tau_ns"
.endc
.end

* lapwing-sar sampling switch settling
* Both switches track a 0.2 V step to the top of one side's range into the DAC's 600 fF,
* with the gate at the bottom of the VDDS window.

VGATE gate 0 1.12
VINP inp 0 pwl(0 0.125 1n 0.125 1.01n 0.325)
VINN inn 0 pwl(0 0.125 1n 0.125 1.01n 0.325)
XSW 0 gate inp inn topp topn lapwing_sampler
CTOPP topp 0 600f
CTOPN topn 0 600f
.ic v(topp)=0.125 v(topn)=0.125

.tran 2p 4n
.control
run
meas tran t_p when v(topp)=0.25142 rise=1
meas tran t_n when v(topn)=0.25142 rise=1
let tau_ns = (max(t_p, t_n) - 1.005n) * 1e9
print tau_ns
.endc
.end

* make sizing generated this file from spice/sizing.toml; edit that instead
* worst switch at -20 C: 531.1 uS/um, 1.392 fF/um of gate
* tau bounds 1.835 ns (3) and 2.278 ns (4), target 0.1835 ns
* driver of 2 stages at a fan-out of 4.20
.param sampler_w=6.16u sampler_l=0.13u
.param driver_stages=2 driver_l=0.13u
.param driver_wn1=0.3u driver_wp1=0.6u
.param driver_wn2=1.26u driver_wp2=2.52u

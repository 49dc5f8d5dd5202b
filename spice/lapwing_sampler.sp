.subckt lapwing_sampler VSS GATE INP INN TOPP TOPN
.include spice/lapwing_sizing.inc

* Width from make sizing for tau_samp below 0.2 ns at ss with 150 fF
xswp INP GATE TOPP VSS sg13_lv_nmos w={sampler_w} l={sampler_l} ng=1 as={sampler_w*0.29u} ad={sampler_w*0.29u} ps={2*sampler_w+0.58u} pd={2*sampler_w+0.58u}   ; tau_samp from make sizing
xswn INN GATE TOPN VSS sg13_lv_nmos w={sampler_w} l={sampler_l} ng=1 as={sampler_w*0.29u} ad={sampler_w*0.29u} ps={2*sampler_w+0.58u} pd={2*sampler_w+0.58u}   ; tau_samp from make sizing

.ends lapwing_sampler

.subckt lapwing_driver VDDS VSS IN OUT
.include spice/lapwing_sizing.inc

* Two stages, as make sizing finds for the light switch load (driver_stages)
xp1 mid IN VDDS VDDS sg13_lv_pmos w={driver_wp1} l={driver_l} ng=1 as={driver_wp1*0.29u} ad={driver_wp1*0.29u} ps={2*driver_wp1+0.58u} pd={2*driver_wp1+0.58u}   ; input load of the shifter
xn1 mid IN VSS VSS sg13_lv_nmos w={driver_wn1} l={driver_l} ng=1 as={driver_wn1*0.29u} ad={driver_wn1*0.29u} ps={2*driver_wn1+0.58u} pd={2*driver_wn1+0.58u}   ; input load of the shifter
xp2 OUT mid VDDS VDDS sg13_lv_pmos w={driver_wp2} l={driver_l} ng=1 as={driver_wp2*0.29u} ad={driver_wp2*0.29u} ps={2*driver_wp2+0.58u} pd={2*driver_wp2+0.58u}   ; fan-out from make sizing
xn2 OUT mid VSS VSS sg13_lv_nmos w={driver_wn2} l={driver_l} ng=1 as={driver_wn2*0.29u} ad={driver_wn2*0.29u} ps={2*driver_wn2+0.58u} pd={2*driver_wn2+0.58u}   ; fan-out from make sizing

.ends lapwing_driver

.subckt lapwing_pump VDDA VSS VDDS PUMP_A PUMP_B BOOST

* INPUT LEVEL SHIFT
* PUMP_A and PUMP_B swing to the logic rail, and the logic's buffers put up to 0.08 V more
* on each falling edge. Each passes through an NMOS whose gate sits at VDDA, and the
* cross-coupled PMOS on VDDA lift the high side to the full rail, so no pump device has the
* logic rail across two of its terminals.
xnla PUMP_A VDDA levela VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; beats the PMOS at ss_cold
xnlb PUMP_B VDDA levelb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; beats the PMOS at ss_cold
xpla levela levelb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; lifts VDDA - Vth to VDDA
xplb levelb levela VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; lifts VDDA - Vth to VDDA

* INPUT INVERTERS
* Each phase driver takes its input from a small VDDA inverter on the opposite phase. The
* bottom plates then start only after the output switch gates have begun to move, and the
* logic's fast VDDD edges no longer couple through the large driver gates into the plates.
xpia phasea levelb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; 25 fF of driver gate
xnia phasea levelb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; 25 fF of driver gate
xpib phaseb levela VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; 25 fF of driver gate
xnib phaseb levela VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; 25 fF of driver gate

* PHASE DRIVERS
* Long-channel drivers with equal rise and fall give bottom-plate edges of about 1 ns, so the
* output PMOS and the precharge NMOS move charge during the edge and gate stress stays lower.
xpa1 bota phasea VDDA VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; edge rate
xna1 bota phasea VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; edge rate
xpb1 botb phaseb VDDA VDDA sg13_lv_pmos w=4u l=0.3u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; edge rate
xnb1 botb phaseb VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; edge rate

* The gate-shift pair must release its rising node before it pulls the other one down, so
* its own drivers rise fast and fall slowly. The slow NMOS is narrow rather than long,
* because a 0.3/1 um device dumped its channel charge into the light kick node as it turned
* off and took the node 0.25 V below VSS.
xpka kicka levela VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; fast rise
xnka kicka levela VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; slow fall
xpkb kickb levelb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; fast rise
xnkb kickb levelb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; slow fall

* FLYING CAPACITORS
* 0.22 pF against 12 pF of hold gives a sharing ratio of 0.018
xcfa flya bota cap_cmim w=12.1u l=12.1u         ; 0.22 pF
xcfb flyb botb cap_cmim w=12.1u l=12.1u         ; 0.22 pF

* GATE BOOST
* An unloaded doubler swings auxa and auxb between VDDA and 2 VDDA. The main pumped node
* falls to VDDS - VDDA, too low to turn the cross-coupled precharge on, so the precharge
* gates come from here instead.
xcaa auxa bota cap_cmim w=6.3u l=6.3u           ; 60 fF, five times the gate load
xcab auxb botb cap_cmim w=6.3u l=6.3u           ; 60 fF, five times the gate load
xnaa auxa auxb VDDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; refills 60 fF only
xnab auxb auxa VDDA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; refills 60 fF only

* PRECHARGE
xnpa flya auxb VDDA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; refills 0.22 pF in 1 ns
xnpb flyb auxa VDDA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; refills 0.22 pF in 1 ns

* START-UP DIODES
* The first holds VDDS at VDDA - Vth after a long power-down. The others keep the boost
* nodes there too, so the first edge cannot kick them far below ground. All are reverse
* biased in normal operation.
xnsv VDDA VDDA VDDS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         ; 12 pF to 0.45 V in about 50 ns
xnxa VDDA VDDA auxa VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; catches 60 fF within the edge
xnxb VDDA VDDA auxb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; catches 60 fF within the edge

* OUTPUT GATE SHIFT
* The output PMOS gates swing between VDDS and VDDS - VDDA, so each switch has a full VDDA
* of drive whatever VDDS is, and its gate never sits more than about VDDA below its channel.
xcga gatea kickb cap_cmim w=6.3u l=6.3u          ; 60 fF, five times the gate load
xcgb gateb kicka cap_cmim w=6.3u l=6.3u          ; 60 fF, five times the gate load
xpga gatea gateb VDDS gatewell sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; restores 60 fF only
xpgb gateb gatea VDDS gatewell sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; restores 60 fF only

* While VDDS is still below VDDA the gate nodes would swing below ground and overstress the
* output switches. Each clamp is a PMOS diode from a gate node to the kick node under its
* capacitor, which is low whenever the gate node is, so it holds the gate node above -Vth
* and never has more than the capacitor's voltage across it. A clamp to VSS would carry the
* whole of VDDS, which the regulator lets reach 1.26 V.
xpca gatea gatea kickb gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; wake-up only
xpcb gateb gateb kicka gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; wake-up only

* The kick nodes reach VDDA and a clamp can lift its gate node to VDDA - Vth while VDDS is
* low, so the gate-shift pair and the clamps share a well that two pairs of cross-connected
* PMOS take to the higher of VDDA and VDDS. No junction in it is then forward biased, in
* power-down (kick node at VDDA, VDDS at the start-up level) nor in normal operation.
xpva gatewell VDDA VDDS gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; well to VDDS
xpvb gatewell VDDA VDDS gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; well to VDDS
xpaa gatewell VDDS VDDA gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; well to VDDA
xpab gatewell VDDS VDDA gatewell sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; well to VDDA

* OUTPUT SWITCHES
* Each switch sits in a well of its own, which two cross-connected PMOS take to the higher of
* the flying node and VDDS. A flying node above VDDS, at each edge and for most of the
* wake-up while VDDS is below VDDA, then does not forward bias the switch's drain junction.
xppa flya gatea VDDS wella sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; transfer within the edge
xppb flyb gateb VDDS wellb sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; transfer within the edge
xpwa1 wella flya VDDS wella sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to VDDS
xpwa2 wella VDDS flya wella sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to flya
xpwb1 wellb flyb VDDS wellb sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to VDDS
xpwb2 wellb VDDS flyb wellb sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to flyb

* The switched wells' junctions to the substrate are in neither the kit's models nor Magic's
* extraction, so the simulated well follows its flying node a little more easily than the real one.

* WAKE-UP BOOST
* A third flying capacitor C, twice a main one, transfers with the B phase while BOOST is
* high, from the first fresh low comparison after release to the first valid VDDS_HIGH. It
* pairs with B because PUMP_A is low when BOOST rises, as in power-down (the blind first edge
* and the first fresh low comparison have each stepped the pump once), so C is precharging
* when BOOST rises and its first transfer is the next pump edge. BOOST turns C's output switch off and then drops its bottom plate,
* which leaves C precharged to VDDA and isolated from VDDS: neither edge of BOOST moves charge
* into VDDS. The sharing ratio of a B edge is 0.66/12.66 = 0.052 while boosting, so the last
* step lands at most 0.052 x (2 x 0.95 - 1.19) = 37 mV above the trip point at ff, and VDDS
* stays under 1.19 + 0.025 + 0.037 = 1.252 V with the regulator's offset.
xnlc BOOST VDDA levelc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; beats the keeper
xnuc VDDA BOOST levelc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; follower, BOOST - Vth is above VDDA - Vth at ss_cold
xplc levelc offc VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; keeper, lifts VDDA - Vth to VDDA
xpoc offc levelc VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; trips low, from VDDA - Vth at ss_cold
xnoc offc levelc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u        ; trips low, from VDDA - Vth at ss_cold

* C's output switch takes its gate from a NAND of the B phase and BOOST, fast to rise and slow
* to fall like the main kick drivers. The bottom plate is a NOR of the inverted B phase and
* the inverted BOOST, one inverter later, so the switch is off before the plate falls.
xpkc kickc levela VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; fast rise
xpkd kickc levelc VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; fast rise at the end of boost
xnkc kickc levela stackc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; slow fall
xnkd stackc levelc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; slow fall
xpic phasec levela VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; 40 fF of driver gate
xnic phasec levela VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; 40 fF of driver gate
xpc1 pullc offc VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u     ; long, for plate edges of about 1 ns like bota
xpc2 botc phasec pullc VDDA sg13_lv_pmos w=8u l=0.3u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u    ; long, for plate edges of about 1 ns like bota
xnc1 botc phasec VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u       ; holds the plate while C precharges
xnc2 botc offc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; holds the plate low without BOOST

* Twice a main flying capacitor, with a precharge and an output switch twice as wide
xcfc flyc botc cap_cmim w=15.4u l=19u          ; 0.44 pF, total sharing ratio 0.052 while boosting
xnpc flyc auxa VDDA VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; refills 0.44 pF in 1 ns
xppc flyc gatec VDDS wellc sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u    ; transfer within the edge
xpwc1 wellc flyc VDDS wellc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to VDDS
xpwc2 wellc VDDS flyc wellc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; well to flyc

* C's output switch gate has a gate-shift pair of its own, so the boost is drawn apart from
* the main pump with no wire to its gate nodes. Without BOOST kickc stays at VDDA and gatec
* at VDDS, while gater keeps swinging with the phase and restores it.
xpkr kickr phasec VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; fast rise
xnkr kickr phasec VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; slow fall
xcgc gatec kickc cap_cmim w=8.2u l=8.2u          ; 100 fF, five times the gate load
xcgr gater kickr cap_cmim w=4.5u l=3.3u          ; 22 fF, seven times the gate load
xpgc gatec gater VDDS gatewellc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; restores 100 fF
xpgr gater gatec VDDS gatewellc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; restores 22 fF
xpcc gatec gatec kickc gatewellc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; wake-up only
xpcr gater gater kickr gatewellc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; wake-up only
xpvc gatewellc VDDA VDDS gatewellc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; well to VDDS
xpac gatewellc VDDS VDDA gatewellc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; well to VDDA

* HOLD CAPACITOR
* 12 pF keeps the droop of one conversion (about 120 fC of switch drive and divider) near 10 mV
xch1 VDDS VSS cap_cmim w=55.4u l=95.5u          ; 7.95 pF beside the core, under the 8 pF maximum
xch2 VDDS VSS cap_cmim w=41.4u l=52.3u          ; 3.26 pF beneath the core and the boost
xch3 VDDS VSS cap_cmim w=55.4u l=9.6u           ; 0.80 pF beneath the first, level with the second

.ends lapwing_pump
